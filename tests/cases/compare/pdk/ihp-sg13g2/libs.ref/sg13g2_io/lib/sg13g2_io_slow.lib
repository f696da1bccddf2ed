library (sg13g2_io_slow) {
  cell ("case_pad") {
    area : 14400 ;
  }
}
