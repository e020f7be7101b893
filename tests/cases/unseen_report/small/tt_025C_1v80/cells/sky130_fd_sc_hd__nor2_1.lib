cell ("sky130_fd_sc_hd__nor2_1") {
}
