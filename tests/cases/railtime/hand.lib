/* Written by hand for the rail-timing tests: round pin capacitances and setup tables. */
library (hand) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  cell (TEL_INV) {
    pin (A) {
      direction : "input";
      capacitance : 0.0015;
      rise_capacitance : 0.001;
      fall_capacitance : 0.002;
    }
    pin (A_N) {
      direction : "input";
      capacitance : 0.0015;
      rise_capacitance : 0.002;
      fall_capacitance : 0.001;
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.004;
    }
    pin (Y) {
      direction : "output";
    }
    pin (Y_N) {
      direction : "output";
    }
  }
  cell (TEL_AND2) {
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (A_N) {
      direction : "input";
      capacitance : 0.001;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B_N) {
      direction : "input";
      capacitance : 0.004;
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.005;
    }
    pin (Y) {
      direction : "output";
    }
    pin (Y_N) {
      direction : "output";
    }
  }
  cell (SR2TEL_X1) {
    pin (D) {
      direction : "input";
      capacitance : 0.004;
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.009;
    }
  }
  cell (TEL_DFFR) {
    pin (D) {
      direction : "input";
      capacitance : 0.0015;
      rise_capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.15, 1");
          index_2 ("0.02, 0.15, 1");
          values ( \
            "0.10, 0.11, 0.12", \
            "0.13, 0.25, 0.14", \
            "0.15, 0.16, 0.17" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.15, 1");
          index_2 ("0.02, 0.15, 1");
          values ( \
            "0.9, 0.9, 0.9", \
            "0.9, 0.9, 0.9", \
            "0.9, 0.9, 0.9" \
          );
        }
      }
    }
    pin (D_N) {
      direction : "input";
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.15, 1");
          index_2 ("0.02, 0.15, 1");
          values ( \
            "0.31, 0.10, 0.12", \
            "0.13, 0.14, 0.14", \
            "0.15, 0.16, 0.17" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.006;
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.002;
    }
  }
}
