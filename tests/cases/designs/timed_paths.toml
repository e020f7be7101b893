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

[[design]]
name = "alu4"
mapped = true
