library ("mazarc_hd__tt_025C_1v80") {

  cell ("sky130_fd_sc_hd__inv_8") {
    pin ("A") {
      direction : input;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
      }
    }
  }

  cell ("sky130_fd_sc_hd__inv_8") {
    pin ("A") {
      direction : input;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
      }
    }
  }
}
