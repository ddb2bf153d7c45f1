library (extra_brace) {
    cell (demo_inv) {
        area : 2.5;
    }
}
  }
