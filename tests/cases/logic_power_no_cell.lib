library (empty) {
  time_unit : "1ns";
}
