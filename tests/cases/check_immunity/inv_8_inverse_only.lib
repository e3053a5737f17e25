/* hd inv_8 A to Y noise_immunity_low at tt_025C_1v80 as liberty/mazarc_hd__tt_025C_1v80.lib of 95304ba
   held it, its width axis refined for interpolation in 1/width alone */
library ("inverse_only") {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  noise_lut_template ("noise_6x3") {
    variable_1 : input_noise_width;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6");
    index_2 ("1, 2, 3");
  }
  cell ("sky130_fd_sc_hd__inv_8") {
    pin ("Y") {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        noise_immunity_low ("noise_6x3") {
          index_1 ("0.03408, 0.09243, 0.2507, 0.6798, 1.844, 5");
          index_2 ("0.01637, 0.03275, 0.06549");
          values ("1.18653, 1.40538, 1.79737", \
            "0.932519, 1.02744, 1.18653", \
            "0.832324, 0.875391, 0.947461", \
            "0.796288, 0.812109, 0.84375", \
            "0.790137, 0.792774, 0.802441", \
            "0.790137, 0.791016, 0.791895");
        }
      }
    }
  }
}
