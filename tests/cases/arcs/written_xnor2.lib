library ("arcs_cases") {
  cell ("xnor2") {
    pin ("A") { direction : input; }
    pin ("B") { direction : input; }
    pin ("Y") {
      direction : output;
      function : "(A&B) | (!A&!B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
      }
    }
  }
}
