# Timed paths before the inputs' capacitance became the charge up to the output's delay threshold

The tables that `duty-corner paths` wrote, one per mission, with the designs of commit e9a1742 on a build of every mission by make on the sources of commit f4b76bb, when every input's rise and fall capacitance was the charge between the input's slew thresholds on a 0.05 ns ramp with 5 fF on the outputs. tools/pin_capacitance_report.py compares each path's error with the same path timed now.
