/* Synthetic Liberty of the written benches' tests. At CLK slew 0.01 ns
   both widths fit into min_period, at 0.05 ns they fill it exactly, and at
   0.1 ns they pass it by 1 fs (presc23_1). */
library (written) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (presc23_1) {
    area : 34.4736;
    pin (CLK) {
      direction : input;
      clock : true;
      min_period : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.01, 0.05, 0.1");
          values ("0.08, 0.15, 0.2");
        }
        fall_constraint (width_3) {
          index_1 ("0.01, 0.05, 0.1");
          values ("0.12, 0.15, 0.100001");
        }
      }
    }
    pin (MC) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "Q";
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.01, 0.05, 0.1");
          values ( \
            "-0.018, -0.05, -0.068", \
            "-0.007, -0.038, -0.054", \
            "0.003, -0.033, -0.05" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.01, 0.05, 0.1");
          values ( \
            "0.074, 0.107, 0.124", \
            "0.098, 0.129, 0.145", \
            "0.132, 0.16, 0.176" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "Q";
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.01, 0.05, 0.1");
          values ( \
            "0.022, 0.053, 0.071", \
            "0.011, 0.041, 0.057", \
            "0.004, 0.037, 0.053" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.01, 0.05, 0.1");
          values ( \
            "-0.074, -0.108, -0.126", \
            "-0.098, -0.13, -0.147", \
            "-0.132, -0.161, -0.178" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ2";
      max_capacitance : 0.03;
    }
  }
  cell (tspc_div2_1) {
    pin (CLK) {
      direction : input;
      clock : true;
      min_period : 0.25;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.01, 0.05, 0.1");
          values ("0.07, 0.15, 0.2");
        }
        fall_constraint (width_3) {
          index_1 ("0.01, 0.05, 0.1");
          values ("0.06, 0.15, 0.2");
        }
      }
    }
  }
}
