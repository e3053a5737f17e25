/* written by tests/cases/mapping/small_libraries.py */
library ("mazarc_hd__tt_025C_1v80") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  nom_voltage : 1.8;
  lu_table_template ("delay_2x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("sky130_fd_sc_hd__inv_8") {
    area : 12.5;
    pin ("A") {
      direction : input;
      capacitance : 0.0166;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
          cell_rise ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.050, 0.550", \
              "0.250, 0.950");
          }
          rise_transition ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.060, 0.560", \
              "0.260, 0.960");
          }
          cell_fall ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.070, 0.570", \
              "0.270, 0.970");
          }
          fall_transition ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.080, 0.580", \
              "0.280, 0.980");
          }
      }
    }
  }
  cell ("sky130_fd_sc_hd__xnor2_1") {
    area : 8.75;
    pin ("A") {
      direction : input;
      capacitance : 0.0044;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.0045;
    }
    pin ("Y") {
      direction : output;
      function : "(A&B) | (!A&!B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
          cell_rise ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.060, 0.560", \
              "0.260, 0.960");
          }
          rise_transition ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.070, 0.570", \
              "0.270, 0.970");
          }
          cell_fall ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.080, 0.580", \
              "0.280, 0.980");
          }
          fall_transition ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.090, 0.590", \
              "0.290, 0.990");
          }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
          cell_rise ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.070, 0.570", \
              "0.270, 0.970");
          }
          rise_transition ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.080, 0.580", \
              "0.280, 0.980");
          }
          cell_fall ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.090, 0.590", \
              "0.290, 0.990");
          }
          fall_transition ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.100, 0.600", \
              "0.300, 1.000");
          }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
          cell_rise ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.080, 0.580", \
              "0.280, 0.980");
          }
          rise_transition ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.090, 0.590", \
              "0.290, 0.990");
          }
          cell_fall ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.100, 0.600", \
              "0.300, 1.000");
          }
          fall_transition ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.110, 0.610", \
              "0.310, 1.010");
          }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A";
          cell_rise ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.090, 0.590", \
              "0.290, 0.990");
          }
          rise_transition ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.100, 0.600", \
              "0.300, 1.000");
          }
          cell_fall ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.110, 0.610", \
              "0.310, 1.010");
          }
          fall_transition ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.120, 0.620", \
              "0.320, 1.020");
          }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
          cell_rise ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.100, 0.600", \
              "0.300, 1.000");
          }
          rise_transition ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.110, 0.610", \
              "0.310, 1.010");
          }
          cell_fall ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.120, 0.620", \
              "0.320, 1.020");
          }
          fall_transition ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.130, 0.630", \
              "0.330, 1.030");
          }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
          cell_rise ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.110, 0.610", \
              "0.310, 1.010");
          }
          rise_transition ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.120, 0.620", \
              "0.320, 1.020");
          }
          cell_fall ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.130, 0.630", \
              "0.330, 1.030");
          }
          fall_transition ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.140, 0.640", \
              "0.340, 1.040");
          }
      }
    }
  }
  cell ("sky130_fd_sc_hd__einvp_1") {
    area : 10.0;
    pin ("A") {
      direction : input;
      capacitance : 0.0024;
    }
    pin ("TE") {
      direction : input;
      capacitance : 0.0032;
    }
    pin ("Z") {
      direction : output;
      function : "!A";
      three_state : "!TE";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
          cell_rise ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.150, 0.650", \
              "0.350, 1.050");
          }
          rise_transition ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.160, 0.660", \
              "0.360, 1.060");
          }
          cell_fall ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.170, 0.670", \
              "0.370, 1.070");
          }
          fall_transition ("delay_2x2") {
            index_1 ("0.01, 1");
            index_2 ("0.001, 0.1");
            values ("0.180, 0.680", \
              "0.380, 1.080");
          }
      }
    }
  }
}
