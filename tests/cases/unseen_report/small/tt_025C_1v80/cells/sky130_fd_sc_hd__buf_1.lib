cell ("sky130_fd_sc_hd__buf_1") {
}
