library (arcs_cases) {
  cell (einvp) {
    pin (A) { direction : input; }
    pin (TE) { direction : input; }
    pin (Z) {
      direction : output;
      function : "(!A)";
      three_state : "(!TE)";
      timing () {
        related_pin : "TE";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "(!A)";
      }
      timing () {
        related_pin : "TE";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "(!A)";
      }
    }
  }
}
