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

* THE DESIGN, ITS PRIMARY INPUTS AND ITS OUTPUT LOADS
{{CELLS}}
{{SOURCES}}
{{LOADS}}
.control
* CACHE_KEY
* FOR EACH RUN
* {{LABEL}}
{{ALTERS}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
meas tran v_{{K}} find v({{END}}) at={{TEDGE}}
meas tran d_{{K}} trig v({{START}}) val={{IN_THRESHOLD}} td={{TEDGE}} {{IN_EDGE}}=1 targ v({{END}}) val={{OUT_THRESHOLD}} td={{TEDGE}} {{OUT_EDGE}}=LAST
meas tran f_{{K}} find v({{END}}) at={{TFINAL}}
print v_{{K}}
print d_{{K}}
print f_{{K}}
destroy all
* END EACH RUN
quit
.endc
.end
