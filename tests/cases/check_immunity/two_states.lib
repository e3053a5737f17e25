library ("two_states") {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  noise_lut_template ("noise_4x3") {
    variable_1 : input_noise_width;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4");
    index_2 ("1, 2, 3");
  }
  cell ("sky130_fd_sc_hd__xnor2_1") {
    pin ("Y") {
      direction : output;
      timing () {
        related_pin : "B";
        timing_type : combinational;
        when : "A";
        noise_immunity_low ("noise_4x3") {
          index_1 ("0.1, 0.2, 0.5, 1");
          index_2 ("0.01, 0.02, 0.05");
          values ("1.5, 1.6, 1.75", \
            "1.1, 1.2, 1.35", \
            "0.9, 0.95, 1.05", \
            "0.82, 0.86, 0.91");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        when : "!A";
        noise_immunity_high ("noise_4x3") {
          index_1 ("0.1, 0.2, 0.5, 1");
          index_2 ("0.01, 0.02, 0.05");
          values ("1.4, 1.5, 1.65", \
            "1.0, 1.1, 1.25", \
            "0.8, 0.85, 0.95", \
            "0.72, 0.76, 0.81");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
      }
    }
  }
}
