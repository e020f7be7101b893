# Timed paths before the inputs' capacitance became the slew window

The tables that `duty-corner paths` wrote, one per corner, in a build of every mission on the sources of commit 4c1374e, when every input's rise and fall capacitance was the charge over the whole swing at the first index point. tools/pin_capacitance_report.py compares each path's error with the same path timed now.
