/* Test input: one flip-flop's clock pin with a min_pulse_width group */
library (mpw_case) {
  cell (DFFR_X1) {
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_3) {
          index_1 ("0.01, 0.15, 1");
          values ( "0.1, 0.2, 0.5" );
        }
        fall_constraint (mpw_3) {
          index_1 ("0.01, 0.15, 1");
          values ( "0.25, 0.28, 0.56" );
        }
      }
    }
  }
}
