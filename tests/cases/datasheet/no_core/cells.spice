* The cells of bench clamp_block
* spanstep_clamp
.subckt spanstep_clamp pd vdd18 vddh vss hold hold_b
R0 hold hold_b 10
.ends spanstep_clamp
