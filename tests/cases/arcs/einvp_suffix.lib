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
        timing_type : "three_state_enable_rise";
        when : "(!A)";
      }
      timing () {
        related_pin : "TE";
        timing_sense : "positive_unate";
        timing_type : "three_state_enable_fall";
        when : "(A)";
      }
      timing () {
        related_pin : "TE";
        timing_sense : "negative_unate";
        timing_type : "three_state_disable_rise";
        when : "(A)";
      }
      timing () {
        related_pin : "TE";
        timing_sense : "negative_unate";
        timing_type : "three_state_disable_fall";
        when : "(!A)";
      }
      timing () {
        related_pin : "TE";
        timing_sense : "positive_unate";
        timing_type : "three_state_enable";
      }
      timing () {
        related_pin : "TE";
        timing_sense : "negative_unate";
        timing_type : "three_state_disable";
      }
    }
  }
}
