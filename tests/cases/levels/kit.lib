/* made-up levels for the level check: the output pad's core-level input on vdd */
library (frl_case_kit) {
  voltage_map (vdd, 1.2);
  voltage_map (iovdd, 3.3);
  cell (sg13g2_IOPadOut4mA) {
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
    }
    pin (pad) {
      direction : output;
      related_power_pin : iovdd;
    }
  }
}
