library (sample) {
    delay_model : table_lookup ;
    time_unit : "1ns";
    define (drive_level, cell, integer);
    capacitive_load_unit (1, pf);
    /* table templates,
       one for delay */
    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.01");
    }
    cell (buffer_1) {
        area : 3.75;
        drive_level : 1;
        pin (A) {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                cell_rise ("delay_2x2") {
                    values ("0.1, 0.2", \
                            "0.3, 0.4");
                }
            }
        }
        ff (IQ, IQN) {
            next_state : "A";
            clocked_on : "CLK";
        }
    }
}
