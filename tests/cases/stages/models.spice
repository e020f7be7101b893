* Made-up model library for the stage deck test: one section, no devices
.lib tt
.param stage_deck_case = 1
.endl tt
