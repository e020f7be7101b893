# Sample libraries

clkinv_8 and a221oi_1 at the two corners of the CI sample: the fresh corner (tt_025C_1v80) and the ten-year NBTI mission under the 25 C to 125 C sinusoid at P = 0.5 (nbti_10y_sine25C125C_p50). The files are generated; `make samples` builds them afresh in build/samples and copies them here. Every table in them comes from duty-corner's own ngspice runs.

clkinv_8 is absent from the NBTI sample. It is withheld at that corner by its row in signoff/pending, because its cell_fall table misses the 5 % bound between grid points until grid refinement adds points there.
