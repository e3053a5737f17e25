library (cases) {
  cell (cases) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "GOOD";
        cell_rise ("delay_2x3") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.011, 0.012, 0.013", \
            "0.021, 0.022, 0.023");
        }
      }
      timing () {
        related_pin : "VALUE";
        cell_rise ("delay_2x3") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.011, 0.0x12, 0.013", \
            "0.021, 0.022, 0.023");
        }
      }
      timing () {
        related_pin : "INDEX";
        cell_rise ("delay_2x3") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, , 0.1");
          values ("0.011, 0.012, 0.013", \
            "0.021, 0.022, 0.023");
        }
      }
      timing () {
        related_pin : "MISSING";
        cell_fall ("delay_2x3") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.011, 0.012, 0.013", \
            "0.021, 0.022, 0.023");
        }
      }
      timing () {
        related_pin : "TWICE";
        cell_rise ("delay_2x3") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.011, 0.012, 0.013", \
            "0.021, 0.022, 0.023");
        }
        cell_rise ("delay_2x3") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.011, 0.012, 0.013", \
            "0.021, 0.022, 0.023");
        }
      }
      timing () {
        related_pin : "ROWS";
        cell_rise ("delay_2x3") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.011, 0.012, 0.013", \
            "0.021, 0.022, 0.023", \
            "0.031, 0.032, 0.033");
        }
      }
      timing () {
        related_pin : "SHORT";
        cell_rise ("delay_2x3") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.011, 0.012, 0.013", \
            "0.021, 0.022");
        }
      }
      timing () {
        related_pin : "INFINITE";
        cell_rise ("delay_2x3") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.011, 0.012, inf", \
            "0.021, 0.022, 0.023");
        }
      }
    }
  }
}
