library ("arcs_cases") {
  cell ("nand2") {
    pin ("A") { direction : input; }
    pin ("B") { direction : input; }
    pin ("Y") {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
      }
    }
  }
}
