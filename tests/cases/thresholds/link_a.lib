/* tests/cases/thresholds/link_a.lib  library-level trip points, no cells, to sit
   on the link path: slew 10/90 and delay 45 */
library (linka) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  input_threshold_pct_rise : 45;
  input_threshold_pct_fall : 45;
  output_threshold_pct_rise : 45;
  output_threshold_pct_fall : 45;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
}
