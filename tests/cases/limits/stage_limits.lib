/* tests/cases/limits/stage_limits.lib  written limits in ns and pF on two cells */
library (stage_limits) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sky130_fd_sc_hd__inv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0024;
      max_transition : 1.875;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.2;
    }
  }
  cell (sky130_fd_sc_hd__nand2_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0024;
      max_transition : 2.25;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0024;
    }
    pin (Y) {
      direction : output;
      function : "!(A*B)";
    }
  }
}
