* tt
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.option seed=1 gmin=1e-15 klu
.temp 27
.param vdd=1.8
