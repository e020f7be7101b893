    /* characterised by duty-corner at tt_025C_1v80, fixture */
    cell ("sky130_fd_sc_hd__inv_2") {
    }
