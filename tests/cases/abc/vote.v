module vote (
    input a,
    input b,
    input c,
    output y,
    output odd
);
    assign y = (a & b) | (a & c) | (b & c);
    assign odd = a ^ b ^ c;
endmodule
