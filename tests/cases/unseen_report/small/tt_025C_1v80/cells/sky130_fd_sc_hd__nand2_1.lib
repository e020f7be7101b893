cell ("sky130_fd_sc_hd__nand2_1") {
}
