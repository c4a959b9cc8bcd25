library (ramtick_power_case) {
  /* A flop's clock pin with two conditional groups and one without a condition, typed in the
     kit's form with round numbers */
  cell (case_flop) {
    pin (Q) {
      direction : "output";
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) { values ("0.03"); }
        fall_power (scalar) { values ("0.03"); }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      internal_power () {
        when : "(D * Q)";
        rise_power (scalar) { values ("0.011"); }
        fall_power (scalar) { values ("0.021"); }
      }
      internal_power () {
        when : "(!D * !Q)";
        rise_power (scalar) { values ("0.010"); }
        fall_power (scalar) { values ("0.010"); }
      }
      internal_power () {
        rise_power (scalar) { values ("0.011"); }
        fall_power (scalar) { values ("0.020"); }
      }
    }
    pin (D) {
      direction : "input";
      internal_power () {
        rise_power (scalar) { values ("0.002"); }
        fall_power (scalar) { values ("0.001"); }
      }
    }
  }
}
