module case_pad (iovdd, iovss, vdd, vss, pad, c2p);
  inout iovdd, iovss, vdd, vss, pad;
  input c2p;
endmodule
