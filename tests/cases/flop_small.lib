/* small flip-flop library for the datasheet's tests */
library (flop_small) {
  time_unit : "1ns";
  cell (dff_a) {
    area : 40;
    leakage_power () {
      value : 200;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 600000;
      when : "!CLK&D&!Q";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      internal_power () {
        when : "D&Q";
        rise_power (energy) {
          index_1 ("0.05, 0.15");
          values ("0.001, 0.003");
        }
        fall_power (energy) {
          index_1 ("0.05, 0.15");
          values ("0.002, 0.002");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (scalar) {
          values ("0.004");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.05, 0.15");
          index_2 ("0.05, 0.15");
          values ("0.1, 0.2", "0.3, 0.4");
        }
        fall_constraint (constraint) {
          index_1 ("0.05, 0.15");
          index_2 ("0.05, 0.15");
          values ("0.5, 0.5", "0.5, 0.5");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.05, 0.15");
          index_2 ("0.05, 0.15");
          values ("-0.1, -0.1", "-0.1, -0.1");
        }
        fall_constraint (constraint) {
          index_1 ("0.05, 0.15");
          index_2 ("0.05, 0.15");
          values ("0.06, 0.06", "0.06, 0.06");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy) {
          index_1 ("0.05, 0.15");
          values ("0.01, 0.01");
        }
        fall_power (energy) {
          index_1 ("0.05, 0.15");
          values ("0.002, 0.002");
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
          index_1 ("0.05, 0.15");
          index_2 ("0.001, 0.021");
          values ("0.2, 0.4", "0.3, 0.5");
        }
        cell_fall (delay) {
          index_1 ("0.05, 0.15");
          index_2 ("0.001, 0.021");
          values ("0.25, 0.25", "0.25, 0.25");
        }
        rise_transition (delay) {
          index_1 ("0.05, 0.15");
          index_2 ("0.001, 0.021");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        fall_transition (delay) {
          index_1 ("0.05, 0.15");
          index_2 ("0.001, 0.021");
          values ("0.04, 0.04", "0.04, 0.04");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy) {
          index_1 ("0.05, 0.15");
          index_2 ("0.001, 0.021");
          values ("0.02, 0.02", "0.02, 0.02");
        }
        fall_power (energy) {
          index_1 ("0.05, 0.15");
          index_2 ("0.001, 0.021");
          values ("0.01, 0.01", "0.01, 0.01");
        }
      }
    }
  }
}
