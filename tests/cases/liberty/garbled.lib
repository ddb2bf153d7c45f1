library (garbled) {
    cell (faults) {
        cell_rise (sound) {
            index_1 ("0.1, 0.2");
            index_2 ("1, 2, 3");
            values ("1, 2, 3", "4, 5, 6");
        }
        cell_rise (short_row) {
            index_1 ("0.1, 0.2");
            index_2 ("1, 2, 3");
            values ("1, 2, 3", "4, 5");
        }
        cell_rise (extra_row) {
            index_1 ("0.1, 0.2");
            index_2 ("1, 2, 3");
            values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
        cell_rise (not_a_number) {
            index_1 ("0.1, 0.2");
            index_2 ("1, 2, 3");
            values ("1, 2, 3", "4, 5x, 6");
        }
        cell_rise (nan_entry) {
            index_1 ("0.1, 0.2");
            index_2 ("1, 2, 3");
            values ("1, 2, 3", "4, nan, 6");
        }
        cell_rise (one_point) {
            index_1 ("0.1");
            index_2 ("1, 2, 3");
            values ("1, 2, 3");
        }
        cell_rise (not_increasing) {
            index_1 ("0.1, 0.2");
            index_2 ("1, 3, 2");
            values ("1, 2, 3", "4, 5, 6");
        }
        cell_rise (no_values) {
            index_1 ("0.1, 0.2");
            index_2 ("1, 2, 3");
        }
        rise_constraint (one_dimension_short) {
            index_1 ("0.1, 0.2, 0.3");
            values ("1, 2");
        }
    }
}
