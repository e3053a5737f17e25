library ("mazarc_hd__tt_025C_1v80") {
  delay_model : "table_lookup";
  cell ("sky130_fd_sc_hd__inv_8") {
    area : 11.2608;
    pin ("A") {
      direction : input;
      capacitance : 0.0175;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
    }
  }
}
