/* small typical library for the Verilog writer's tests, with the clock's pulse widths */
library (verilog_timing) {
  time_unit : "1ns";
  cell (bo_clkinv_rvs_4) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall (delay) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.5, 0.9", "0.7, 1.1");
        }
      }
    }
  }
  cell (bo_clkinv_fvs_4) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.02, 0.02", "0.02, 0.02");
        }
        cell_fall (delay) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ("0.03, 0.03", "0.03, 0.03");
        }
      }
    }
  }
  cell (bo_dff_nclk) {
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse) {
          index_1 ("0.1, 0.5");
          values ("0.2, 0.6");
        }
        fall_constraint (pulse) {
          index_1 ("0.1, 0.5");
          values ("0.1, 0.14");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.2, 0.3", "0.4, 0.5");
        }
        fall_constraint (constraint) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.25, 0.25", "0.25, 0.25");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.06, 0.06", "0.06, 0.06");
        }
        fall_constraint (constraint) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.01, 0.02", "0.03, 0.04");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay) {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.3, 0.4", "0.5, 0.6");
        }
        cell_fall (delay) {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.35, 0.35", "0.35, 0.35");
        }
      }
    }
  }
}
