* Test input for tests/test_params.py, written in the kit's model library format:
* one section, its .param values and the files it includes.
* process_mc_factor=2 so that a σ that ignores the factor fails the tests;
* MC_PR_SWITCH=0 as in the kit's corner sections.

.lib tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=2
.param mismatch_factor=1

.include continuous/parameters_fet_tt.spice

* Include the model files
.include continuous/models_global.spice
.include continuous/models_fet.spice
.include continuous/models_bjt.spice
.endl tt
