RF core alone, reference state
* ==============================================================================
* core.sp   reference-state loss of the core between the port networks
* ==============================================================================
* Five drivers hold the gate lines at their code-0 levels, and vbias and
* vwell sit at the bias ladder's taps (0.364 and 0.182 of vddh).

.include ../design/core.sp
.include ../design/driver.sp
.include port.sp

* ------------------------------------------------------------------------------
* Supplies, bias and gate lines
* ------------------------------------------------------------------------------
Vdd18  vdd18 0 {vdd}
Vddh   vddh  0 {vddh}
Vbias  vbias 0 {0.364*vddh}
Vwell  vwell 0 {0.182*vddh}
Vhold  hold  0 0
Vholdb hold_b 0 {vddh}

Xdrv0  0 vdd18 vddh 0 hold hold_b gt0 gs0 spanstep_driver
Xdrv1  0 vdd18 vddh 0 hold hold_b gt1 gs1 spanstep_driver
Xdrv2  0 vdd18 vddh 0 hold hold_b gt2 gs2 spanstep_driver
Xdrv3  0 vdd18 vddh 0 hold hold_b gt3 gs3 spanstep_driver
Xdrv4  0 vdd18 vddh 0 hold hold_b gt4 gs4 spanstep_driver

* ------------------------------------------------------------------------------
* RF ports
* ------------------------------------------------------------------------------
V1     src1 0 dc 0 ac 1
Rs1    src1 outer_in 50
Xpin   outer_in rf_in 0 port_network
Xpout  outer_out rf_out 0 port_network
Rs2    outer_out 0 50

Xdut   rf_in rf_out gt0 gt1 gt2 gt3 gt4 gs0 gs1 gs2 gs3 gs4 vbias vwell vddh 0 spanstep_core

* ------------------------------------------------------------------------------
* Heads and wiring at the corner's r+c file and temperature
* ------------------------------------------------------------------------------
.control
set spanstep_core = xdut
.endc
.include ../build/layout/spanstep_core.corners.sp

.control
op
ac lin 11 2.4e9 2.5e9
let s21_db = db(2*v(outer_out))
meas ac s21_top find s21_db at=2.5e9
let loss = -s21_top
echo "il_ref_db = $&loss"
.endc
.end
