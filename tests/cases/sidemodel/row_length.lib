library ("mazarc_side__sky130_fd_sc_hd__nand3b_4__ss_100C_1v60") {
  comment : "hand-written case";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  energy_unit : "1fJ";
  lu_table_template ("vdd_1") { variable_1 : supply_voltage; index_1 ("1"); }
  lu_table_template ("vdd_2") { variable_1 : supply_voltage; index_1 ("1, 2"); } lu_table_template ("vdd_fall_2x3") { variable_1 : supply_voltage; variable_2 : supply_fall; index_1 ("1, 2"); index_2 ("1, 2, 3"); }
  lu_table_template ("vdd_sigma_2x2") {
    variable_1 : supply_voltage; variable_2 : input_noise_sigma;
    index_1 ("1, 2"); index_2 ("1, 2");
  }
  lu_table_template ("vdd_sigma_sigmap_2x2x3") {
    variable_1 : supply_voltage; variable_2 : input_noise_sigma; variable_3 : supply_noise_sigma;
    index_1 ("1, 2"); index_2 ("1, 2"); index_3 ("1, 2, 3");
  }
  cell ("sky130_fd_sc_hd__nand3b_4") {
    pin ("Y") {
      noise_arc () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "!A_N&C";
        input_capacitance : 0.0088;
        output_capacitance : 0.0121;
        fo4_capacitance : 0.0473;
        no_unity_gain_vdd : "0.3, 0.6";
        vm ("vdd_2") { index_1 ("0.4, 0.8"); values ("0.21, 0.43"); }
        vil ("vdd_2") { index_1 ("0.4, 0.8"); values ("0.12, 0.31"); }
        vih ("vdd_2") { index_1 ("0.4, 0.8"); values ("0.29, 0.52"); }
        vol ("vdd_2") { index_1 ("0.4, 0.8"); values ("0.011, 0.019"); }
        voh ("vdd_2") { index_1 ("0.4, 0.8"); values ("0.388, 0.781"); }
        nml ("vdd_2") { index_1 ("0.4, 0.8"); values ("0.109, 0.291"); }
        nmh ("vdd_2") { index_1 ("0.4, 0.8"); values ("0.098, 0.261"); }
        p_thermal ("vdd_sigma_2x2") {
          index_1 ("0.4, 0.8");
          index_2 ("0.1, 0.2");
          values ("0.61, 0.54", \
            "0.93, 0.71");
        }
        switching_energy ("vdd_sigma_2x2") {
          index_1 ("0.4, 0.8");
          index_2 ("0.1, 0.2");
          values ("0.8, 1.1", \
            "2.9");
        }
        supply_flip_limit : 3;
        no_flip_low_vdd : "0.4";
        no_flip_high_vdd : "";
        vmp_low ("vdd_1") { index_1 ("0.8"); values ("1.46"); }
        vmp_high ("vdd_2") { index_1 ("0.4, 0.8"); values ("0.72, 1.18"); }
        supply_fall_low ("vdd_fall_2x3") {
          index_1 ("0.4, 0.8");
          index_2 ("0, 0.5, 1");
          values ("0.002, 0.004, -0.1", \
            "0.001, 0.002, -0.2");
        }
        supply_fall_high ("vdd_fall_2x3") {
          index_1 ("0.4, 0.8");
          index_2 ("0, 0.5, 1");
          values ("0.398, -0.05, -0.4", \
            "0.79, 0.28, -0.15");
        }
        p_supply ("vdd_sigma_sigmap_2x2x3") {
          index_1 ("0.4, 0.8");
          index_2 ("0.1, 0.2");
          index_3 ("0, 0.4, 0.8");
          values ("0.61, 0.47, 0.31", \
            "0.54, 0.42, 0.29", \
            "0.93, 0.66, 0.38", \
            "0.71, 0.55, 0.34");
        }
        p_thermal_centre_error : -0.0031;
        p_thermal_worst_centre : "0.6, 0.15";
        p_supply_centre_error : 0.0042;
        p_supply_worst_centre : "0.6, 0.15, 0.2";
        p_supply_range_centres : 2;
      }
    }
  }
}
