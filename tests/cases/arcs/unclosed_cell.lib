library (arcs_cases) {
  cell (xnor2) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
