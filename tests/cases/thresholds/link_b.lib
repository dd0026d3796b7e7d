/* tests/cases/thresholds/link_b.lib  library-level trip points, no cells, to sit
   on the link path: slew 30/70 and delay 55, rise only; the fall attributes
   are left to whatever comes later on the path */
library (linkb) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  input_threshold_pct_rise : 55;
  output_threshold_pct_rise : 55;
  slew_lower_threshold_pct_rise : 30;
  slew_upper_threshold_pct_rise : 70;
}
