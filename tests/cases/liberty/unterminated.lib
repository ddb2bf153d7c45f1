library (open_quote) {
    cell (demo_and2) {
        pin (X) {
            function : "(A&B);
            direction : output;
        }
    }
}
