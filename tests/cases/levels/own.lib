/* made-up levels for the level check: frl_lsdn's output on VDDL, just at the kit's rail */
library (frl_case_own) {
  voltage_map (VDDL, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  cell (frl_lsdn) {
    input_voltage_range (3, 3.6);
    output_voltage_range (1.08, 1.32);
    pin (A) {
      direction : input;
      related_power_pin : VDDH;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDDL;
    }
  }
}
