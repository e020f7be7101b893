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
meas tran u_{{K}} find v({{OUTPUT}}) at={{TSETTLED}}
meas tran v_{{K}} find v({{OUTPUT}}) at={{TEDGE}}
meas tran d_{{K}} trig v({{INPUT}}) val={{IN_THRESHOLD}} td={{TEDGE}} {{IN_EDGE}}=1 targ v({{OUTPUT}}) val={{OUT_THRESHOLD}} td={{TEDGE}} {{OUT_EDGE}}=1
meas tran s_{{K}} trig v({{OUTPUT}}) val={{SLEW_FIRST}} td={{TEDGE}} {{OUT_EDGE}}=1 targ v({{OUTPUT}}) val={{SLEW_SECOND}} td={{TEDGE}} {{OUT_EDGE}}=1
print u_{{K}}
print v_{{K}}
print d_{{K}}
print s_{{K}}
{{WAVEFORM}}
destroy all
* END EACH POINT
quit
.endc
.end
