* {{TITLE}}
* DEVICE MODELS: the {{PROCESS}} section of {{MODEL_LIBRARY}}, written out
{{MODELS}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.option noinit {{OPTIONS}}

* SUPPLIES
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 {{VDD}}
vvpwr vpwr 0 {{VDD}}

* CELL, DRIVERS AND LOADS
{{INSTANCE}}
{{SOURCES}}
{{LOADS}}
.control
* CACHE_KEY
* FOR EACH POINT
* {{LABEL}}
{{ALTERS}}
alter {{LOAD_NAME}} = {{LOAD}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
{{Q_END}}
meas tran q_{{K}} integ i({{IN_SOURCE}}) from={{Q_FROM}} to={{Q_TO}}
print q_{{K}}
destroy all
* END EACH POINT
quit
.endc
.end
