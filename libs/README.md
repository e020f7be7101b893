# Sample libraries

clkinv_8 at the fresh corner (tt_025C_1v80) and at the what-if corner with 50 mV on every pfet (whatif_pfet_50mv). Both files are generated; `make samples` builds them afresh in build/samples and copies them here. Every table in them comes from duty-corner's own ngspice runs.
