# The designs that the timed-path check runs at every corner. A structural design
# is timed both ways between the ports named; a mapped one (written by the mapping
# check as NAME_mapped.v) on its worst path to every output. Each design is timed at
# the check's input transition, or at each of its own input_transitions_ns (20 to
# 80 %, as set_input_transition sets them).

[[design]]
name = "chain"
verilog = "tests/cases/designs/chain.v"
between = [["start", "cout"]]

[[design]]
name = "carry"
verilog = "tests/cases/designs/carry.v"
between = [["cin", "cout"]]

# Two stages whose receiver's input is the driver's only load, so that an input
# capacitance that misstates the load a driver sees shows in a whole path
[[design]]
name = "nand_clkinv"
verilog = "tests/cases/designs/nand_clkinv.v"
between = [["start", "y"]]

[[design]]
name = "buf_clkinv"
verilog = "tests/cases/designs/buf_clkinv.v"
between = [["start", "y"]]

# A small driver into nand4b_4 B, a receiver that draws much of its charge late in
# its driver's edge, with a fast start as well as the check's; and the same pair behind
# clkinv_8, so that every edge after the start comes from a cell of the library
[[design]]
name = "nand_nand4b"
verilog = "tests/cases/designs/nand_nand4b.v"
between = [["start", "y"]]
input_transitions_ns = [0.1, 0.02]

[[design]]
name = "clkinv_nand_nand4b"
verilog = "tests/cases/designs/clkinv_nand_nand4b.v"
between = [["start", "y"]]
input_transitions_ns = [0.1, 0.02]

[[design]]
name = "alu4"
mapped = true
