library ("mazarc_hd__tt_025C_1v80") {

  cell ("sky130_fd_sc_hd__xnor2_1") {
    pin ("A") {
      direction : input;
    }
    pin ("B") {
      direction : input;
    }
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
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A";
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
      }
    }
  }

  cell ("sky130_fd_sc_hd__einvp_1") {
    pin ("A") {
      direction : input;
    }
    pin ("TE") {
      direction : input;
    }
    pin ("Z") {
      direction : output;
      function : "!A";
      three_state : "!TE";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
      }
      timing () {
        related_pin : "TE";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
      }
      timing () {
        related_pin : "TE";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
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

  cell ("sky130_fd_sc_hd__inv_1") {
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
