transition: whole macro at 2.45 GHz across the 15 to 16 change
* ==============================================================================
* transition.sp   the 3.75 to 4.00 dB change under the sequencer
* ==============================================================================
* The supplies, power-down, reset and code requests are those of the sequence
* bench, so code 15 is reached along the same path. The sequencer applies the
* request for 16 at 6.005 us as 15 | 16 = 31 at the clock edge of 6.05 us and
* as 16 at the edge of 6.45 us, eight edges later.
*
* The dip is judged over the 1 us from the request. A continuous carrier
* through all of it costs about 14 CPU minutes a corner, above the bench's
* 10-minute budget (RV5). Every fast disturbance follows a driver edge
* (DR17), so the carrier runs without a break for about 250 ns from 20 ns
* before each of the two sequencer steps, and in short bursts between them
* and to the end of the microsecond, where a slow disturbance would still
* show. Each window in a burst starts 2 ns in, past the ports' start-up.
* The bursts keep the carrier phase of the sequence bench's continuous
* carrier (see TRANSITION_BURSTS in the Makefile), because the figure of a
* period that holds an edge depends on where the edge falls in the period.

.include ../design/spanstep.sp
.include port.sp
.include bias_start.sp
.include sequencer.sp
.include carrier_transition.sp

* Gear, because the trapezoidal rule rings on the supply and well nodes when
* the gate lines switch and can run a p-well away by volts.
.options method=gear

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd18   vdd18   0  {vdd}
Vddh    vddh    0  {vddh}
Vlogic  vlogic  0  {vdd}

* ------------------------------------------------------------------------------
* RF ports
* ------------------------------------------------------------------------------
Xsrc    src        0  carrier_transition
Rsrc    src        outer_in  50
Xpin    outer_in   rf_in   0  port_network
Xpout   outer_out  rf_out  0  port_network
Rload   outer_out  0  50

Xdut    rf_in rf_out d0 d1 d2 d3 d4 pd vdd18 vddh 0  spanstep

* ------------------------------------------------------------------------------
* Power-down, reset and code requests, as in the sequence bench
* ------------------------------------------------------------------------------
* PD falls at 0.105 us with the sequencer in reset at 31. Reset is released
* at 1.305 us with code 0 requested. Requests 1 2 4 8 15 16 follow, each
* 5 ns after a clock edge.
Vpd     pd_src     0  pwl(0 {vdd} 0.105u {vdd} 0.106u 0)
Xpd_buf pd_src  0 0 vlogic vlogic  pd  sky130_fd_sc_hd__buf_4
Vrst    seq_rst_n  0  pwl(0 0 1.305u 0 1.306u {vdd})
Vcode0  seq_code0  0  pwl(0 0 2.505u 0 2.506u {vdd} 3.205u {vdd} 3.206u 0 5.305u 0 5.306u {vdd} 6.005u {vdd} 6.006u 0)
Vcode1  seq_code1  0  pwl(0 0 3.205u 0 3.206u {vdd} 3.905u {vdd} 3.906u 0 5.305u 0 5.306u {vdd} 6.005u {vdd} 6.006u 0)
Vcode2  seq_code2  0  pwl(0 0 3.905u 0 3.906u {vdd} 4.605u {vdd} 4.606u 0 5.305u 0 5.306u {vdd} 6.005u {vdd} 6.006u 0)
Vcode3  seq_code3  0  pwl(0 0 4.605u 0 4.606u {vdd} 6.005u {vdd} 6.006u 0)
Vcode4  seq_code4  0  pwl(0 0 6.005u 0 6.006u {vdd})

* ------------------------------------------------------------------------------
* Run and schedule
* ------------------------------------------------------------------------------
* ------------------------------------------------------------------------------
* Heads and wiring at the corner's r+c file and temperature
* ------------------------------------------------------------------------------
.control
set spanstep_core = xdut.xcore
.endc
.include ../build/layout/spanstep_core.corners.sp

.control
save v(src) v(outer_out) v(xdut.xcore.n2)
* The step limit must not divide the 50 ns clock period, or ngspice lands a
* rounding error short of a clock breakpoint and stops.
tran 25p 7.01u 0 1.97n
* CPU time of the run, in the log
rusage time

set wr_singlescale
set wr_vecnames
let vsrc   = v(src)
let vout   = v(outer_out)
let vchain = v(xdut.xcore.n2)
wrdata transition.txt vsrc vout vchain

* settled codes on either side of the change, the windows of the sequence
* bench
echo settled 15 5.89e-6 5.94e-6 > segments.txt
echo settled 16 6.90e-6 7.00e-6 >> segments.txt

* the 1 us from the request: the continuous stretches from 15 ns before
* each step, the bursts between, and the end of the microsecond with the
* settled window of 16. Each window starts a whole number of periods after
* 6.005 us, so the periods are those of the sequence bench's one window of
* 6.005 to 7.005 us.
echo dip 15 16 6.034795918e-6 6.299e-6  >> segments.txt
echo dip 15 16 6.342142857e-6 6.348e-6  >> segments.txt
echo dip 15 16 6.391938776e-6 6.3978e-6 >> segments.txt
echo dip 15 16 6.434795918e-6 6.701e-6  >> segments.txt
echo dip 15 16 6.751938776e-6 6.7578e-6 >> segments.txt
echo dip 15 16 6.802142857e-6 6.808e-6  >> segments.txt
echo dip 15 16 6.851938776e-6 6.8578e-6 >> segments.txt
echo dip 15 16 6.891938776e-6 7.005e-6  >> segments.txt
.endc

.end
