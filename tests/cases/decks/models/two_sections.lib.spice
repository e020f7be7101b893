* A model library of two sections, in the form of the kit's combined library, for the
* tests of modelSection. The files it names need not exist: nothing here is simulated.
.lib tt
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
.include "continuous/models_fet.spice"
.lib ../shared.lib.spice common
.endl tt
.lib ss
.include continuous/parameters_fet_ss.spice
.endl ss
.lib open
.include continuous/never_closed.spice
