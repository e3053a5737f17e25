library ("arcs_cases") {
  cell ("mux2i") {
    pin ("A0") { direction : input; }
    pin ("A1") { direction : input; }
    pin ("S") { direction : input; }
    pin ("Y") {
      direction : output;
      function : "(!A0&!S) | (!A1&S)";
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&!S";
      }
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&S";
      }
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
        timing_type : combinational;
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A0&S";
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&S";
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A0&A1";
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
      }
    }
  }
}
