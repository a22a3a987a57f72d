/* small library for the reader's tests */
library (small) {
  time_unit : "1ns";
  slew_lower_threshold_pct_rise : 60;
  cell (inv_a) {
    area : 2.5;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011, 0.021");
          values ( \
            "0.010, 0.020, 0.030", \
            "0.030, 0.040, 0.050" \
          );
        }
      }
    }
  }
  cell (inv_b) {
    area : 4;
  }
}
