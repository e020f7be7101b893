* {{TITLE}}
* DEVICE MODELS: the {{PROCESS}} section of {{MODEL_LIBRARY}}, written out
{{MODELS}}
{{NETLISTS}}
.temp {{TEMP}}
.option noinit {{OPTIONS}}

* SUPPLIES
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 {{VDD}}
vvpwr vpwr 0 {{VDD}}

* DRIVER AND RECEIVER, THE DRIVER'S INPUTS, THE RECEIVER'S HELD INPUTS AND THE LOADS
{{CELLS}}
{{SOURCES}}
{{LOADS}}
.control
* CACHE_KEY
* FOR EACH RUN
* {{LABEL}}
{{ALTERS}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran v_{{K}} find v({{OUTPUT}}) at={{TEDGE}}
meas tran d_{{K}} trig v({{INPUT}}) val={{IN_THRESHOLD}} td={{TEDGE}} {{IN_EDGE}}=1 targ v({{OUTPUT}}) val={{OUT_THRESHOLD}} td={{TEDGE}} {{OUT_EDGE}}=1
meas tran s_{{K}} trig v({{OUTPUT}}) val={{SLEW_FIRST}} td={{TEDGE}} {{OUT_EDGE}}=1 targ v({{OUTPUT}}) val={{SLEW_SECOND}} td={{TEDGE}} {{OUT_EDGE}}=1
meas tran f_{{K}} find v({{OUTPUT}}) at={{TFINAL}}
print v_{{K}}
print d_{{K}}
print s_{{K}}
print f_{{K}}
destroy all
* END EACH RUN
quit
.endc
.end
