Input compression, reference and maximum states
* ==============================================================================
* compression.sp   input 1 dB compression at 2.45 GHz, codes 0 and 31
* ==============================================================================
* The carrier steps from -10 to +22 dBm of available power in 2 dB steps of
* 24 periods. Each step's EMF amplitude is sqrt(0.4 * 10^(P/10)) V behind
* 50 ohm. The fundamental is taken by the post script over the last 12
* periods of each step.

.include ../design/spanstep.sp
.include port.sp
.include bias_start.sp

* ------------------------------------------------------------------------------
* Supplies and control pins
* ------------------------------------------------------------------------------
Vdd18  vdd18 0 {vdd}
Vddh   vddh  0 {vddh}
Vcode  code_src 0 0
Rd0    code_src d0 1k
Rd1    code_src d1 1k
Rd2    code_src d2 1k
Rd3    code_src d3 1k
Rd4    code_src d4 1k
Rpd    pd 0 1k

* ------------------------------------------------------------------------------
* Stepped carrier and ports
* ------------------------------------------------------------------------------
Bsrc   vsrc 0 V = sin(2*pi*2.45e9*time) * pwl(time,
+    0.0000e-9, 0.2000,     9.7959e-9, 0.2000,    10.0000e-9, 0.2518,    19.5918e-9, 0.2518,
+   19.7959e-9, 0.3170,    29.3878e-9, 0.3170,    29.5918e-9, 0.3991,    39.1837e-9, 0.3991,
+   39.3878e-9, 0.5024,    48.9796e-9, 0.5024,    49.1837e-9, 0.6325,    58.7755e-9, 0.6325,
+   58.9796e-9, 0.7962,    68.5714e-9, 0.7962,    68.7755e-9, 1.0024,    78.3673e-9, 1.0024,
+   78.5714e-9, 1.2619,    88.1633e-9, 1.2619,    88.3673e-9, 1.5887,    97.9592e-9, 1.5887,
+   98.1633e-9, 2.0000,   107.7551e-9, 2.0000,   107.9592e-9, 2.5179,   117.5510e-9, 2.5179,
+  117.7551e-9, 3.1698,   127.3469e-9, 3.1698,   127.5510e-9, 3.9905,   137.1429e-9, 3.9905,
+  137.3469e-9, 5.0238,   146.9388e-9, 5.0238,   147.1429e-9, 6.3246,   156.7347e-9, 6.3246,
+  156.9388e-9, 7.9621,   166.5306e-9, 7.9621)
Rs1    vsrc outer_in 50
Xpin   outer_in rf_in 0 port_network
Xpout  outer_out rf_out 0 port_network
Rload  outer_out vout 50
Vload  vout 0 0

Xdut   rf_in rf_out d0 d1 d2 d3 d4 pd vdd18 vddh 0 spanstep

* ------------------------------------------------------------------------------
* Heads and wiring at the corner's r+c file and temperature
* ------------------------------------------------------------------------------
.control
set spanstep_core = xdut.xcore
.endc
.include ../build/layout/spanstep_core.corners.sp

.control
set wr_singlescale
set wr_vecnames
save vsrc outer_out vdd18
op
let rail = v(vdd18)
set high = "$&rail"

tran 20p 167n 0 20p
let vout = v(outer_out)
wrdata compression_ref.txt vsrc vout

let level = $high
alter vcode dc = $&level
tran 20p 167n 0 20p
let vout = v(outer_out)
wrdata compression_max.txt vsrc vout
.endc
.end
