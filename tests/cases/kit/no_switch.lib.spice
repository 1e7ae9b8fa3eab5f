* Model library whose tt and tt_mm sections set the same parameters
.lib tt
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.endl tt

.lib tt_mm
.param MC_MM_SWITCH=0.0
.param mismatch_factor=1
.endl tt_mm
