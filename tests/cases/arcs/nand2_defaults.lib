library (arcs_cases) {
  cell (nand2) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) {
      direction : output;
      function : "(!A) | (!B)";
      timing () {
        related_pin : "A B";
        when : "(B)";
      }
    }
  }
}
