* a model library whose tt section lacks the FET models
.lib tt
.param mismatch_factor=1
.include continuous/parameters_fet_tt.spice
.include continuous/models_global.spice
.endl tt
