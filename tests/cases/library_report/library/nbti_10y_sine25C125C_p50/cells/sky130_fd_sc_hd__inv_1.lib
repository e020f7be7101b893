    /* characterised by duty-corner at nbti_10y_sine25C125C_p50, fixture */
    cell ("sky130_fd_sc_hd__inv_1") {
    }
