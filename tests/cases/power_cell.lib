library (power_cell) {
  cell (flop) {
    pin (CLK) {
      direction : "input";
      capacitance : 0.003;
      internal_power () {
        when : "(D * Q)";
        rise_power (scalar) {
          values ("1");
        }
      }
      internal_power () {
        when : "(!D)";
        rise_power (scalar) {
          values ("1");
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("2");
        }
      }
    }
    pin (A) {
      direction : input;
      internal_power () {
        rise_power (scalar) {
          values ("3");
        }
      }
    }
    pin (Q) {
      direction : "output";
      internal_power () {
        when : "D";
        related_pin : "CLK";
        rise_power (scalar) {
          values ("4");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) {
          values ("5");
        }
      }
    }
  }
}
