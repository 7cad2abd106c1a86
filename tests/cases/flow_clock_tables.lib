library (clock_tables) {
  cell (flop) {
    pin (CLK) {
      clock : true;
      direction : "input";
      internal_power () {
        when : "(D * Q)";
        rise_power (scalar) {
          values ( \
            "0.01" \
          );
        }
      }
      internal_power () {
        when : "(!D * !Q)";
        rise_power (scalar) {
          values ( \
            "0.02" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.03" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      internal_power () {
        when : "Q";
        rise_power (scalar) {
          values ( \
            "0.04" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.05" \
          );
        }
      }
    }
  }
  cell (gate) {
    pin (CLK) {
      clock : true;
      direction : "input";
      internal_power () {
        rise_power (scalar) {
          values ( \
            "0.06" \
          );
        }
      }
    }
  }
}
