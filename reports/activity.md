# Signal probabilities from switching activity

alu4 is mapped onto build/lib/tt_025C_1v80/sky130_fd_sc_hd__tt_025C_1v80.lib and simulated by Icarus Verilog with the kit's functional models under each workload's testbench. OpenSTA reads the VCD, and each instance pin's duty is its static probability P(pin = 1). The mission of each workload takes the mean duty of every characterised cell's pins, with the stress, temperature and operating point of nbti_10y_sine25C125C_p50. The lowest duty is the instance whose pfets see the gate low longest.

Made by `duty-corner activity --base missions/nbti_10y_sine25C125C_p50.toml --design alu4 --netlist build/designs/tt_025C_1v80/alu4_mapped.v --lib build/lib/tt_025C_1v80/sky130_fd_sc_hd__tt_025C_1v80.lib --workload rand4k=tests/cases/designs/alu4_rand4k.v --workload low4k=tests/cases/designs/alu4_low4k.v --cells "clkinv_8 a221oi_1 nand4b_4 mux2i_2 fa_1 xor3_1 buf_1 nand2_1" --keep-default "nand4b_4 xor3_1 buf_1" --work build/activity --out build/reports/activity.md`. Made by make from the sources of commit 8d01523.

## rand4k (tests/cases/designs/alu4_rand4k.v)

Mission act_alu4_rand4k_10y_sine25C125C, 43 instance pins.

| Cell | Pin | Instances | Mean | Lowest | Its instance | Highest | Its instance |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | A1 | 1 | 0.497 | 0.497 | _18_ | 0.497 | _18_ |
| sky130_fd_sc_hd__a221oi_1 | A2 | 1 | 0.501 | 0.501 | _18_ | 0.501 | _18_ |
| sky130_fd_sc_hd__a221oi_1 | B1 | 1 | 0.505 | 0.505 | _18_ | 0.505 | _18_ |
| sky130_fd_sc_hd__a221oi_1 | B2 | 1 | 0.496 | 0.496 | _18_ | 0.496 | _18_ |
| sky130_fd_sc_hd__a221oi_1 | C1 | 1 | 0.451 | 0.451 | _18_ | 0.451 | _18_ |
| sky130_fd_sc_hd__clkinv_8 | A | 4 | 0.495 | 0.480 | _09_ | 0.509 | _12_ |
| sky130_fd_sc_hd__fa_1 | A | 4 | 0.504 | 0.497 | bit_slice[1].u_fa | 0.515 | bit_slice[2].u_fa |
| sky130_fd_sc_hd__fa_1 | B | 4 | 0.499 | 0.494 | bit_slice[2].u_fa | 0.504 | bit_slice[3].u_fa |
| sky130_fd_sc_hd__fa_1 | CIN | 4 | 0.265 | 0.000 | bit_slice[0].u_fa | 0.445 | bit_slice[3].u_fa |
| sky130_fd_sc_hd__mux2i_2 | A0 | 4 | 0.505 | 0.491 | bit_slice[0].u_mux | 0.520 | bit_slice[3].u_mux |
| sky130_fd_sc_hd__mux2i_2 | A1 | 4 | 0.749 | 0.745 | bit_slice[3].u_mux | 0.754 | bit_slice[0].u_mux |
| sky130_fd_sc_hd__mux2i_2 | S | 4 | 0.514 | 0.514 | bit_slice[0].u_mux | 0.514 | bit_slice[0].u_mux |
| sky130_fd_sc_hd__nand2_1 | A | 5 | 0.553 | 0.497 | _15_ | 0.745 | _17_ |
| sky130_fd_sc_hd__nand2_1 | B | 5 | 0.548 | 0.494 | _14_ | 0.747 | _17_ |

| Cell | Pfets | Shift range at act_alu4_rand4k_10y_sine25C125C (mV) | Probabilities |
|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | 12 | 234.0 to 234.0 | from the duties |
| sky130_fd_sc_hd__a221oi_1 | 5 | 188.7 to 233.8 | from the duties |
| sky130_fd_sc_hd__nand4b_4 | 17 | 233.6 to 233.6 | the default, no instance in alu4 |
| sky130_fd_sc_hd__mux2i_2 | 9 | 186.4 to 234.7 | from the duties |
| sky130_fd_sc_hd__fa_1 | 14 | 197.5 to 249.1 | from the duties |
| sky130_fd_sc_hd__xor3_1 | 11 | 208.1 to 233.6 | the default, no instance in alu4 |
| sky130_fd_sc_hd__buf_1 | 2 | 233.6 to 233.6 | the default, no instance in alu4 |
| sky130_fd_sc_hd__nand2_1 | 2 | 229.3 to 229.7 | from the duties |

## low4k (tests/cases/designs/alu4_low4k.v)

Mission act_alu4_low4k_10y_sine25C125C, 43 instance pins.

| Cell | Pin | Instances | Mean | Lowest | Its instance | Highest | Its instance |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | A1 | 1 | 0.123 | 0.123 | _18_ | 0.123 | _18_ |
| sky130_fd_sc_hd__a221oi_1 | A2 | 1 | 0.128 | 0.128 | _18_ | 0.128 | _18_ |
| sky130_fd_sc_hd__a221oi_1 | B1 | 1 | 0.133 | 0.133 | _18_ | 0.133 | _18_ |
| sky130_fd_sc_hd__a221oi_1 | B2 | 1 | 0.122 | 0.122 | _18_ | 0.122 | _18_ |
| sky130_fd_sc_hd__a221oi_1 | C1 | 1 | 0.032 | 0.032 | _18_ | 0.032 | _18_ |
| sky130_fd_sc_hd__clkinv_8 | A | 4 | 0.226 | 0.220 | _10_ | 0.236 | _09_ |
| sky130_fd_sc_hd__fa_1 | A | 4 | 0.127 | 0.123 | bit_slice[1].u_fa | 0.133 | bit_slice[0].u_fa |
| sky130_fd_sc_hd__fa_1 | B | 4 | 0.124 | 0.111 | bit_slice[2].u_fa | 0.135 | bit_slice[3].u_fa |
| sky130_fd_sc_hd__fa_1 | CIN | 4 | 0.014 | 0.000 | bit_slice[0].u_fa | 0.020 | bit_slice[2].u_fa |
| sky130_fd_sc_hd__mux2i_2 | A0 | 4 | 0.774 | 0.764 | bit_slice[3].u_mux | 0.780 | bit_slice[2].u_mux |
| sky130_fd_sc_hd__mux2i_2 | A1 | 4 | 0.984 | 0.982 | bit_slice[3].u_mux | 0.986 | bit_slice[2].u_mux |
| sky130_fd_sc_hd__mux2i_2 | S | 4 | 0.570 | 0.570 | bit_slice[0].u_mux | 0.570 | bit_slice[0].u_mux |
| sky130_fd_sc_hd__nand2_1 | A | 5 | 0.298 | 0.123 | _15_ | 0.982 | _17_ |
| sky130_fd_sc_hd__nand2_1 | B | 5 | 0.296 | 0.111 | _14_ | 0.986 | _17_ |

| Cell | Pfets | Shift range at act_alu4_low4k_10y_sine25C125C (mV) | Probabilities |
|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | 12 | 251.2 to 251.2 | from the duties |
| sky130_fd_sc_hd__a221oi_1 | 5 | 249.6 to 256.5 | from the duties |
| sky130_fd_sc_hd__nand4b_4 | 17 | 233.6 to 233.6 | the default, no instance in alu4 |
| sky130_fd_sc_hd__mux2i_2 | 9 | 119.8 to 238.7 | from the duties |
| sky130_fd_sc_hd__fa_1 | 14 | 134.9 to 261.6 | from the duties |
| sky130_fd_sc_hd__xor3_1 | 11 | 208.1 to 233.6 | the default, no instance in alu4 |
| sky130_fd_sc_hd__buf_1 | 2 | 233.6 to 233.6 | the default, no instance in alu4 |
| sky130_fd_sc_hd__nand2_1 | 2 | 247.2 to 247.3 | from the duties |
