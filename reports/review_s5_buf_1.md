# Review case S5: aged buf_1 is faster than fresh at a slow input

buf_1 was characterised at the fresh corner and with 166 mV on every pfet, the shift that review case S2 works out for ten years at 25 C with half-time stress. The run on 2026-12-19 used these commands, for M in missions/tt_025C_1v80.toml and tests/cases/review/whatif_pfet_166mv.toml, with N the file's stem:

    duty-corner age --mission M --cell buf_1 --out build/review/N/sky130_fd_sc_hd__buf_1.sp
    duty-corner characterise --mission M --cell buf_1 --netlist build/review/N/sky130_fd_sc_hd__buf_1.sp \
        --out build/review/N/cells/sky130_fd_sc_hd__buf_1.lib --runs build/review/runs --cache build/review/cache
    duty-corner merge --mission M --cells buf_1 --fragments build/review/N/cells --out build/review/N.lib
    duty-corner lookup --lib build/review/N.lib --cell buf_1 --pin X --related A --table cell_rise --row R --column 0

| Input slew (ns) | Load (pF) | cell_rise fresh (ps) | cell_rise at 166 mV (ps) | Aged minus fresh |
|---|---|---|---|---|
| 0.01 | 0.0005 | 34.87 | 39.45 | +13.2 % |
| 1.5 | 0.0005 | 62.99 | 51.50 | -18.2 % |

At the fast slew the aged cell is slower, as expected. At 1.5 ns the weaker first-stage pfet moves that stage's switching point down, so the rising input trips it earlier, and the aged rise delay is 11.5 ps shorter. That is over three times the tolerance of max(5 %, 2 ps) = 3.15 ps, so a shift check that forbids any point more than one tolerance faster than fresh would reject a correct library. The case holds, and its rule is written into the shift-check row of signoff/pending.
