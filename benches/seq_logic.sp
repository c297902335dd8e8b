seq_logic: sequencer in d_cosim driving kit buffers into a light load
* ==============================================================================
* seq_logic.sp   sequencer order and timing at the buffered control pins
* ==============================================================================

.include sequencer.sp

.csparam vmid = {0.5*vdd}

* ------------------------------------------------------------------------------
* Supply and load
* ------------------------------------------------------------------------------
Vlogic  vlogic  0  {vdd}

Xload0  d0  0 0 vlogic vlogic  load0  sky130_fd_sc_hd__inv_1
Xload1  d1  0 0 vlogic vlogic  load1  sky130_fd_sc_hd__inv_1
Xload2  d2  0 0 vlogic vlogic  load2  sky130_fd_sc_hd__inv_1
Xload3  d3  0 0 vlogic vlogic  load3  sky130_fd_sc_hd__inv_1
Xload4  d4  0 0 vlogic vlogic  load4  sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Reset and code requests
* ------------------------------------------------------------------------------
* Requests come 5 ns after a clock edge, one each microsecond: 1 0 2 0 4 0
* 8 0 16 0 15 16 31 0, after reset is released at 0.2 us with code 0.
Vrst    seq_rst_n  0  pwl(0 0 0.2u 0 0.201u {vdd})
Vcode0  seq_code0  0  pwl(0 0 1.005u 0 1.006u {vdd} 2.005u {vdd} 2.006u 0
+                         11.005u 0 11.006u {vdd} 12.005u {vdd} 12.006u 0
+                         13.005u 0 13.006u {vdd} 14.005u {vdd} 14.006u 0)
Vcode1  seq_code1  0  pwl(0 0 3.005u 0 3.006u {vdd} 4.005u {vdd} 4.006u 0
+                         11.005u 0 11.006u {vdd} 12.005u {vdd} 12.006u 0
+                         13.005u 0 13.006u {vdd} 14.005u {vdd} 14.006u 0)
Vcode2  seq_code2  0  pwl(0 0 5.005u 0 5.006u {vdd} 6.005u {vdd} 6.006u 0
+                         11.005u 0 11.006u {vdd} 12.005u {vdd} 12.006u 0
+                         13.005u 0 13.006u {vdd} 14.005u {vdd} 14.006u 0)
Vcode3  seq_code3  0  pwl(0 0 7.005u 0 7.006u {vdd} 8.005u {vdd} 8.006u 0
+                         11.005u 0 11.006u {vdd} 12.005u {vdd} 12.006u 0
+                         13.005u 0 13.006u {vdd} 14.005u {vdd} 14.006u 0)
Vcode4  seq_code4  0  pwl(0 0 9.005u 0 9.006u {vdd} 10.005u {vdd} 10.006u 0
+                         12.005u 0 12.006u {vdd} 14.005u {vdd} 14.006u 0)

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* The step limit of 0.97 ns must not divide the 50 ns clock period, because
* ngspice then lands a rounding error short of a clock breakpoint and stops
* with "timestep too small".
.control
save d0 d1 d2 d3 d4
tran 0.1n 15u 0 0.97n

* code read back from the pins
let dcode = (v(d0) gt vmid) + 2*(v(d1) gt vmid) + 4*(v(d2) gt vmid) + 8*(v(d3) gt vmid) + 16*(v(d4) gt vmid)

* reset state and settled codes, 0.95 us after each request
meas tran code_reset find dcode at=0.15u
let expected = vector(15)
compose expected values 0 1 0 2 0 4 0 8 0 16 0 15 16 31 0
let errors = 0
let k = 0
while k < 15
  let at_time = k*1u + 0.95u
  let code_read = -1
  meas tran code_read find dcode at=$&at_time
  if code_read ne expected[k]
    let errors = errors + 1
  end
  let k = k + 1
end

* 15 to 16: d4 rises, then d0 to d3 fall
meas tran rise4_1516 when v(d4)=$&vmid rise=1 from=12u to=13u
meas tran fall0_1516 when v(d0)=$&vmid fall=1 from=12u to=13u
meas tran fall1_1516 when v(d1)=$&vmid fall=1 from=12u to=13u
meas tran fall2_1516 when v(d2)=$&vmid fall=1 from=12u to=13u
meas tran fall3_1516 when v(d3)=$&vmid fall=1 from=12u to=13u
meas tran least_1516 min dcode from=12u to=13u
compose falls values $&fall0_1516 $&fall1_1516 $&fall2_1516 $&fall3_1516
let seq_lead_ns = (vecmin(falls) - rise4_1516)*1e9
let seq_change_ns = (vecmax(falls) - 12.005u)*1e9

* 31 to 0: every bit falls together after the wait
meas tran fall0_310 when v(d0)=$&vmid fall=1 from=14u to=15u
meas tran fall4_310 when v(d4)=$&vmid fall=1 from=14u to=15u
compose falls_310 values $&fall0_310 $&fall4_310
let seq_change_31_0_ns = (vecmax(falls_310) - 14.005u)*1e9
let seq_skew_31_0_ps = abs(fall4_310 - fall0_310)*1e12

echo "seq_reset_code = $&code_reset"
echo "seq_code_errors = $&errors"
echo "seq_lead_ns = $&seq_lead_ns"
echo "seq_change_ns = $&seq_change_ns"
echo "seq_least_code_15_16 = $&least_1516"
echo "seq_change_31_0_ns = $&seq_change_31_0_ns"
echo "seq_skew_31_0_ps = $&seq_skew_31_0_ps"
.endc

.end
