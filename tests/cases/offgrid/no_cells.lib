library ("mazarc_hd__tt_025C_1v80") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
}
