# Timed paths before the inputs' capacitance was chosen per edge

The tables that `make designs` wrote, one per corner, in a build of every mission by make on a clean clone of commit 8d01523, when every input's rise and fall capacitance was the charge over the whole swing. tools/pin_capacitance_report.py compares each path's error with the same path timed now.
