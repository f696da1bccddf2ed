library (sg13g2_io_typ) {
  cell (case_pad) {
    area : 14400 ;
  }
  cell (case_down) {
    area : 100 ;
  }
}
