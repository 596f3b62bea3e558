* ss_cold header with mismatch already on, which is not a nominal sample
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.option seed=1
.temp -40
.param vdd=1.62
