library ("mazarc_hd__tt_025C_1v80") {
  delay_model : "table_lookup";
  cell ("sky130_fd_sc_hd__inv_8") {
    area : 11.2608;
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
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.011, 0.0x12", \
            "0.021, 0.022");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.011, 0.012", \
            "0.021, 0.022");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.011, 0.012", \
            "0.021, 0.022");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.011, 0.012", \
            "0.021, 0.022");
        }
      }
    }
  }
}
