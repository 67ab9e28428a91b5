library (test_cells) {
    cell ("sky130_fd_sc_hd__buf_2") {
        leakage_power () {
            value : 0.002;
        }
        area : 7.5;
    }
    cell ("sky130_fd_sc_hd__buf_4") {
        area : 12.5;
    }
}
