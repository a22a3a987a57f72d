/* small library for the hold margin tests: one receiver and two feeders */
library (margins_small) {
  time_unit : "1ns";
  cell (rx) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.5");
          values ("0.10, 0.20", "0.12, 0.22");
        }
        fall_constraint (constraint) {
          index_1 ("0.05, 0.5");
          index_2 ("0.05, 0.5");
          values ("0.08, 0.25", "0.13, 0.21");
        }
      }
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay) {
          index_1 ("0.05, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.30, 0.40", "0.50, 0.60");
        }
        cell_fall (delay) {
          index_1 ("0.05, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.35, 0.45", "0.45, 0.55");
        }
      }
    }
  }
  cell (feeder_fast) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay) {
          index_1 ("0.05, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.131, 0.2", "0.3, 0.4");
        }
        cell_fall (delay) {
          index_1 ("0.05, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.14, 0.2", "0.26, 0.4");
        }
      }
    }
  }
  cell (feeder_slow) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay) {
          index_1 ("0.05, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.3, 0.4", "0.6, 0.7");
        }
        cell_fall (delay) {
          index_1 ("0.05, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.3, 0.4", "0.6, 0.7");
        }
      }
    }
  }
  cell (no_hold) {
    pin (D) {
      direction : input;
    }
  }
}
