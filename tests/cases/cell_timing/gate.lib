library (case) {
  time_unit : "1ns";
  cell (sg13g2_lgcp_1) {
    dont_use : true;
    pin (GCLK) {
      direction : "output";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        cell_rise (TIMING_DELAY_2x3) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02, 0.04");
          values ( \
            "0.11, 0.22, 0.29", \
            "0.15, 0.26, 0.33" \
          );
        }
        cell_fall (TIMING_DELAY_2x3) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02, 0.04");
          values ( \
            "0.09, 0.18, 0.24", \
            "0.12, 0.21, 0.27" \
          );
        }
      }
    }
    pin (GATE) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.02, 0.5");
          values ( "-0.05, -0.01", "0.02, 0.03" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.02, 0.5");
          values ( "0.12, 0.06", "0.29, 0.21" );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.02, 0.5");
          values ( "0.088, -0.07", "0.25, 0.08" );
        }
      }
    }
  }
}
