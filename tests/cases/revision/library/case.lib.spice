* Model library case of the model revision tests
.lib tt
.include models/case_models.spice
.endl tt

.lib ff
.include models/case_models.spice
.include models/other_models.spice
.endl ff
