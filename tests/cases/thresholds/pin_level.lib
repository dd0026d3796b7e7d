/* tests/cases/thresholds/pin_level.lib  rise slew pair and one delay threshold
   at pin level, everything else at library level */
library (pinlib) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  cell (INVP) {
    pin (A) {
      direction : input;
      capacitance : 1;
      input_threshold_pct_rise : 40;
      slew_lower_threshold_pct_rise : 30;
      slew_upper_threshold_pct_rise : 70;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
      }
    }
  }
}
