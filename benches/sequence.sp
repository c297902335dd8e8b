sequence: whole macro at 2.45 GHz under the sequencer
* ==============================================================================
* sequence.sp   code changes of the whole macro under the sequencer
* ==============================================================================
* The carrier is on in bursts at the settled windows and at the chain-level
* samples only, so the long run between them costs few steps. The 1 us
* across the 15 to 16 change is judged by the transition bench.

.include ../design/spanstep.sp
.include port.sp
.include bias_start.sp
.include sequencer.sp
.include carrier_sequence.sp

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
Xsrc    src        0  carrier_sequence
Rsrc    src        outer_in  50
Xpin    outer_in   rf_in   0  port_network
Xpout   outer_out  rf_out  0  port_network
Rload   outer_out  0  50

Xdut    rf_in rf_out d0 d1 d2 d3 d4 pd vdd18 vddh 0  spanstep

* ------------------------------------------------------------------------------
* Power-down, reset and code requests
* ------------------------------------------------------------------------------
* PD falls at 0.105 us with the sequencer in reset at 31. Reset is released
* at 1.305 us with code 0 requested. Requests 1 2 4 8 15 16 31 follow, each
* 5 ns after a clock edge.
Vpd     pd_src     0  pwl(0 {vdd} 0.105u {vdd} 0.106u 0)
Xpd_buf pd_src  0 0 vlogic vlogic  pd  sky130_fd_sc_hd__buf_4
Vrst    seq_rst_n  0  pwl(0 0 1.305u 0 1.306u {vdd})
Vcode0  seq_code0  0  pwl(0 0 2.505u 0 2.506u {vdd} 3.205u {vdd} 3.206u 0 5.305u 0 5.306u {vdd} 6.005u {vdd} 6.006u 0 7.105u 0 7.106u {vdd})
Vcode1  seq_code1  0  pwl(0 0 3.205u 0 3.206u {vdd} 3.905u {vdd} 3.906u 0 5.305u 0 5.306u {vdd} 6.005u {vdd} 6.006u 0 7.105u 0 7.106u {vdd})
Vcode2  seq_code2  0  pwl(0 0 3.905u 0 3.906u {vdd} 4.605u {vdd} 4.606u 0 5.305u 0 5.306u {vdd} 6.005u {vdd} 6.006u 0 7.105u 0 7.106u {vdd})
Vcode3  seq_code3  0  pwl(0 0 4.605u 0 4.606u {vdd} 6.005u {vdd} 6.006u 0 7.105u 0 7.106u {vdd})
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
tran 25p 7.86u 0 1.97n
* CPU time of the run, in the log
rusage time

set wr_singlescale
set wr_vecnames
let vsrc   = v(src)
let vout   = v(outer_out)
let vchain = v(xdut.xcore.n2)
wrdata sequence.txt vsrc vout vchain

echo settled 0  2.40e-6 2.45e-6  > segments.txt
echo settled 1  3.10e-6 3.15e-6 >> segments.txt
echo settled 2  3.80e-6 3.85e-6 >> segments.txt
echo settled 4  4.50e-6 4.55e-6 >> segments.txt
echo settled 8  5.20e-6 5.25e-6 >> segments.txt
echo settled 15 5.89e-6 5.94e-6 >> segments.txt
echo settled 16 6.90e-6 7.00e-6 >> segments.txt
echo settled 31 7.80e-6 7.85e-6 >> segments.txt

* chain level 1 us after each change against its level just before, each
* sample 1 ns into a carrier burst
echo shift pd_release 0.046e-6 1.101e-6 >> segments.txt
echo shift code_31_0  1.251e-6 2.301e-6 >> segments.txt
echo shift code_15_16 5.951e-6 7.005e-6 >> segments.txt
.endc

.end
