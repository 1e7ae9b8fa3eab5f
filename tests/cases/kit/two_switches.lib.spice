* Model library whose tt and tt_mm sections differ in two parameters
.lib tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.endl tt

.lib tt_mm
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=1
.param mismatch_factor=1
.endl tt_mm
