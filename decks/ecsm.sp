* {{TITLE}}
* DEVICE MODELS: the {{PROCESS}} section of {{MODEL_LIBRARY}}, written out
{{MODELS}}
{{NETLISTS}}
.temp {{TEMP}}
.option noinit {{OPTIONS}}

* SUPPLIES AND HELD LEVELS
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 {{VDD}}
vvpwr vpwr 0 {{VDD}}
vhigh high 0 {{VDD}}

* INPUT EDGES: one per side state, and a rising reference with the same timing
{{INPUTS}}
* THE WAVEFORM OF THE LIBRARY, INTERPOLATED TO THIS POINT
vplay play 0 pwl({{PLAY_PWL}})

* DIRECT RUNS: the cell in each side state, loaded as the table's point is
{{DIRECT}}
* RECEIVERS: clkinv_8 driven by the cell in each side state and by the waveform
{{RECEIVERS}}
.control
* CACHE_KEY
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
{{MEASURES}}
quit
.endc
.end
