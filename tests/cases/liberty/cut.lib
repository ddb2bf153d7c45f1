library (cut) {
    cell (demo_buf) {
        area : 3.75;
        pin (A) {
            direction : input;
