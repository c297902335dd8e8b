bias block bench
* ==============================================================================
* bias_block.sp   bias ladder levels, current and charge recovery
* ==============================================================================

.include ../design/bias.sp

* ------------------------------------------------------------------------------
* Supply, bias block and chain feed
* ------------------------------------------------------------------------------
Vddh   vddh   0      {vddh}
Xdut   vddh   0      vbias vwell spanstep_bias

* the chain hangs on vbias through its 10 kohm feed
Xfeed  vbias  chain  0     sky130_fd_pr__res_xhigh_po w=0.35 l=1.35
Xchain chain  0      sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* 10 pC of gate charge from a code change, 1 mA for 10 ns at 20 us
Idump  0      chain  PULSE(0 1m 20u 1n 1n 9n 1)

.tran 10n 40u 0 100n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
.control
run
meas tran vbias_v      find v(vbias) at=19u
meas tran vwell_v      find v(vwell) at=19u
meas tran i_ladder     avg  i(vddh) from=10u to=19u
meas tran vbias_peak   max  v(vbias) from=20u to=22u
meas tran chain_1us    find v(chain) at=21u
meas tran chain_20us   find v(chain) at=40u
let idd_na          = -i_ladder*1e9
let dump_step_mv    = (vbias_peak - vbias_v)*1e3
let chain_shift_1us_mv  = (chain_1us - vbias_v)*1e3
let chain_shift_20us_mv = (chain_20us - vbias_v)*1e3
print idd_na dump_step_mv chain_shift_1us_mv chain_shift_20us_mv
.endc

.end
