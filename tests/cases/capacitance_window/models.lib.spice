* The probe cell has no devices, so its process section holds one parameter
.lib tt
.param window_probe_models=1
.endl
