* The cells of bench sparam
* spanstep_core, extracted by the project
* spanstep_core
.subckt spanstep_core rf_in rf_out gt0 gt1 gt2 gt3 gt4 gs0 gs1 gs2 gs3 gs4 vbias vwell vddh vss
R0 rf_in rf_out 10
.ends spanstep_core
