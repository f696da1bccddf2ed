library (frlevel_made_up) {
  cell (frl_up_a) {
    area : 1800;
  }
  cell (frl_up_b) {
    area : 1800;
  }
}
