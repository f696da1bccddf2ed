/* a library whose cell group is never closed */
library (frl_case_garbled) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (frl_case_open) {
    pin (Y) {
      direction : output;
    }
}
