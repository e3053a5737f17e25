library ("mazarc_hd__tt_025C_1v80") {
  delay_model : "table_lookup";
  cell ("sky130_fd_sc_hd__einvp_1") {
    pin ("A") {
      direction : input;
      capacitance : 0.0017;
    }
    pin ("TE") {
      direction : input;
      capacitance : 0.0024;
    }
    pin ("Z") {
      direction : output;
      function : "!A";
      three_state : "!TE";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0111, 0.0112", "0.0113, 0.0114");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0121, 0.0122", "0.0123, 0.0124");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0131, 0.0132", "0.0133, 0.0134");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0141, 0.0142", "0.0143, 0.0144");
        }
      }
      timing () {
        related_pin : "TE";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0211, 0.0212", "0.0213, 0.0214");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0221, 0.0222", "0.0223, 0.0224");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0231, 0.0232", "0.0233, 0.0234");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0241, 0.0242", "0.0243, 0.0244");
        }
      }
      timing () {
        related_pin : "TE";
        timing_type : three_state_disable;
        timing_sense : negative_unate;
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0311, 0.0312", "0.0313, 0.0314");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0321, 0.0322", "0.0323, 0.0324");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0331, 0.0332", "0.0333, 0.0334");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.0341, 0.0342", "0.0343, 0.0344");
        }
      }
    }
  }
}
