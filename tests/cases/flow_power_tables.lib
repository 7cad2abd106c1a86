library (power_tables) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  operating_conditions (typical) {
    voltage : 1.0;
  }
  power_lut_template (slew_7) {
    variable_1 : input_transition_time;
    index_1 ("0.1, 0.3");
  }
  power_lut_template (slew_load) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.001, 0.011");
  }
  cell (sg13g2_dfrbpq_1) {
    pin (Q) {
      direction : "output";
      internal_power () {
        related_pin : "CLK";
        rise_power (slew_load) {
          values ( \
            "0.02, 0.04", \
            "0.06, 0.08" \
          );
        }
        fall_power (slew_load) {
          values ( \
            "0.02, 0.04", \
            "0.06, 0.08" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.002;
      internal_power () {
        when : "(D * RESET_B * Q)";
        rise_power (scalar) {
          values ( \
            "0.03" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.03" \
          );
        }
      }
      internal_power () {
        when : "(!D * RESET_B * !Q)";
        rise_power (slew_7) {
          values ( \
            "0.01, 0.03" \
          );
        }
        fall_power (slew_7) {
          values ( \
            "0.01, 0.03" \
          );
        }
      }
      internal_power () {
        when : "(D * RESET_B * !Q) + (!D * RESET_B * Q) + (!RESET_B * !Q)";
        rise_power (scalar) {
          values ( \
            "0.04" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.04" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.01" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.01" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.001;
      internal_power () {
        when : "CLK";
        rise_power (scalar) {
          values ( \
            "0.005" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (scalar) {
          values ( \
            "0.006" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.007" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
    }
  }
  cell (sg13g2_lgcp_1) {
    pin (GCLK) {
      direction : "output";
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) {
          values ( \
            "0.004" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.004" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.004;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.005" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.005" \
          );
        }
      }
    }
    pin (GATE) {
      direction : "input";
      internal_power () {
        when : "!CLK";
        rise_power (scalar) {
          values ( \
            "0.01" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.01" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.01" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.01" \
          );
        }
      }
    }
  }
  cell (sg13g2_mux2_1) {
    pin (S) {
      direction : "input";
      internal_power () {
        when : "(A0 * A1)";
        rise_power (scalar) {
          values ( \
            "0.002" \
          );
        }
      }
      internal_power () {
        when : "(!A0 * !A1)";
        rise_power (scalar) {
          values ( \
            "0.002" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.003" \
          );
        }
      }
    }
  }
  cell (sg13g2_buf_1) {
    pin (X) {
      direction : "output";
      internal_power () {
        related_pin : "A";
        rise_power (scalar) {
          values ( \
            "0.003" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.003" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.001" \
          );
        }
      }
    }
  }
  cell (sg13g2_inv_1) {
    pin (Y) {
      direction : "output";
      internal_power () {
        related_pin : "A";
        rise_power (scalar) {
          values ( \
            "0.001" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.001" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
  }
}
