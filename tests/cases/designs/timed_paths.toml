# The designs that the timed-path check runs at every corner. A structural design
# is timed both ways between the ports named; a mapped one (written by the mapping
# check as NAME_mapped.v) on its worst path to every output.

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

[[design]]
name = "alu4"
mapped = true
