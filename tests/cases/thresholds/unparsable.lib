/* tests/cases/thresholds/unparsable.lib  a library group that is never closed
   and a cell group with an unbalanced brace */
library (broken) {
  time_unit : "1ps";
  slew_lower_threshold_pct_rise : 10;
  cell (INVB) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output
      function : "(!A)";
