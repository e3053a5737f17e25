library (garbled) {
    time_unit : "1ns";
    cell (good_1) {
        area : 1.0;
    }
    cell (bad_1) {
        area : 2.0;
        pin (A) {
            direction : input
        }
    }
    cell (open_1) {
        area : 3.0;
