switch block bench
* ==============================================================================
* switch.sp   two-ports of every switch size, charge dummy admittances
* ==============================================================================
* Each switch sits between ideal AC ports at vbias with its own feeds, as in
* the core. One port at a time is driven and the others shorted, so column j
* of Y is the current into each port with port j driven. A tracked through
* switch is a three-port (a, b, k). Each charge dummy is a one-port,
* y11 = -i(vn). The port and well levels are copied from an unloaded bias
* block at the corner's vddh.
*
* The netlist has no well capacitance, because Magic extracts none as a device.
* Each switch gets its p-well and deep n-well here instead, at the extraction's
* 0.12 fF/um2 on the outline that layout/core.py draws, so that this bench, the
* model and the extracted core count the wells once and alike. The through
* switches of the 1, 2 and 4 dB cells share their well with the tracking
* device, so their wells hold its fingers too.

.include ../design/core.sp
.include ../design/bias.sp

Vh     vddh 0 {vddh}
Vss    vss  0 0
Vg     g    0 {vddh}
Xbias  vddh vss vbias vwell_bias spanstep_bias
Vbx    vbx   0 {1.2 + 0}
Vwell  vwell 0 {0.6 + 0}

* ------------------------------------------------------------------------------
* Through and shunt sizes of the core
* ------------------------------------------------------------------------------
Vd_t0 d_t0 vbx dc 0 ac 1
Vs_t0 s_t0 vbx dc 0 ac 0
Xt0   d_t0 s_t0 g vwell vddh vss spanstep_switch w=10 nf=2 rgate=200k
Vd_t1 d_t1 vbx dc 0 ac 1
Vs_t1 s_t1 vbx dc 0 ac 0
Xt1   d_t1 s_t1 g vwell vddh vss spanstep_switch w=20 nf=2 rgate=200k
Vd_t2 d_t2 vbx dc 0 ac 1
Vs_t2 s_t2 vbx dc 0 ac 0
Vk_t2 k_t2 vbx dc 0 ac 0
Xt2   d_t2 s_t2 k_t2 g vwell vddh vss spanstep_tracked w=500 nf=20 nfk=16 rgate=30k
Vd_t3 d_t3 vbx dc 0 ac 1
Vs_t3 s_t3 vbx dc 0 ac 0
Vk_t3 k_t3 vbx dc 0 ac 0
Xt3   d_t3 s_t3 k_t3 g vwell vddh vss spanstep_tracked w=600 nf=24 nfk=12 rgate=20k
Vd_t4 d_t4 vbx dc 0 ac 1
Vs_t4 s_t4 vbx dc 0 ac 0
Vk_t4 k_t4 vbx dc 0 ac 0
Xt4   d_t4 s_t4 k_t4 g vwell vddh vss spanstep_tracked w=600 nf=24 nfk=6 rgate=20k
Vd_s0 d_s0 vbx dc 0 ac 1
Vs_s0 s_s0 vbx dc 0 ac 0
Xs0   d_s0 s_s0 g vwell vddh vss spanstep_switch w=16 nf=2 rgate=200k
Vd_s1 d_s1 vbx dc 0 ac 1
Vs_s1 s_s1 vbx dc 0 ac 0
Xs1   d_s1 s_s1 g vwell vddh vss spanstep_switch w=32 nf=4 rgate=200k
Vd_s2 d_s2 vbx dc 0 ac 1
Vs_s2 s_s2 vbx dc 0 ac 0
Xs2   d_s2 s_s2 g vwell vddh vss spanstep_switch w=30 nf=3 rgate=100k
Vd_s3 d_s3 vbx dc 0 ac 1
Vs_s3 s_s3 vbx dc 0 ac 0
Xs3   d_s3 s_s3 g vwell vddh vss spanstep_switch w=60 nf=6 rgate=100k
Vd_s4 d_s4 vbx dc 0 ac 1
Vs_s4 s_s4 vbx dc 0 ac 0
Xs4   d_s4 s_s4 g vwell vddh vss spanstep_switch w=90 nf=9 rgate=60k

* ------------------------------------------------------------------------------
* Charge dummies of the core, gate line shared with the switches
* ------------------------------------------------------------------------------
Vn_d0 n_d0 vbx dc 0 ac 1
Xd0   n_d0 g vwell vddh vss spanstep_dummy w=6 nf=1
Vn_d1 n_d1 vbx dc 0 ac 1
Xd1   n_d1 g vwell vddh vss spanstep_dummy w=12 nf=1
Vn_d2 n_d2 vbx dc 0 ac 1
Xd2   n_d2 g vwell vddh vss spanstep_dummy w=470 nf=20
Vn_d3 n_d3 vbx dc 0 ac 1
Xd3   n_d3 g vwell vddh vss spanstep_dummy w=540 nf=20
Vn_d4 n_d4 vbx dc 0 ac 1
Xd4   n_d4 g vwell vddh vss spanstep_dummy w=510 nf=20

* ------------------------------------------------------------------------------
* Drawn wells, values set in .control
* ------------------------------------------------------------------------------
Cpw_t0 xt0.pwell xt0.xwell.dnwell 1f
Cdn_t0 xt0.xwell.dnwell vss 1f
Cpw_t1 xt1.pwell xt1.xwell.dnwell 1f
Cdn_t1 xt1.xwell.dnwell vss 1f
Cpw_t2 xt2.pwell xt2.xwell.dnwell 1f
Cdn_t2 xt2.xwell.dnwell vss 1f
Cpw_t3 xt3.pwell xt3.xwell.dnwell 1f
Cdn_t3 xt3.xwell.dnwell vss 1f
Cpw_t4 xt4.pwell xt4.xwell.dnwell 1f
Cdn_t4 xt4.xwell.dnwell vss 1f
Cpw_s0 xs0.pwell xs0.xwell.dnwell 1f
Cdn_s0 xs0.xwell.dnwell vss 1f
Cpw_s1 xs1.pwell xs1.xwell.dnwell 1f
Cdn_s1 xs1.xwell.dnwell vss 1f
Cpw_s2 xs2.pwell xs2.xwell.dnwell 1f
Cdn_s2 xs2.xwell.dnwell vss 1f
Cpw_s3 xs3.pwell xs3.xwell.dnwell 1f
Cdn_s3 xs3.xwell.dnwell vss 1f
Cpw_s4 xs4.pwell xs4.xwell.dnwell 1f
Cdn_s4 xs4.xwell.dnwell vss 1f
Cpw_d0 xd0.xd.pwell xd0.xd.xwell.dnwell 1f
Cdn_d0 xd0.xd.xwell.dnwell vss 1f
Cpw_d1 xd1.xd.pwell xd1.xd.xwell.dnwell 1f
Cdn_d1 xd1.xd.xwell.dnwell vss 1f
Cpw_d2 xd2.xd.pwell xd2.xd.xwell.dnwell 1f
Cdn_d2 xd2.xd.xwell.dnwell vss 1f
Cpw_d3 xd3.xd.pwell xd3.xd.xwell.dnwell 1f
Cdn_d3 xd3.xd.xwell.dnwell vss 1f
Cpw_d4 xd4.xd.pwell xd4.xd.xwell.dnwell 1f
Cdn_d4 xd4.xd.xwell.dnwell vss 1f

.control
set wr_singlescale
set wr_vecnames

* fingers in each well and their width, um
let gates_t0 = 2
let gates_t1 = 2
let gates_t2 = 36
let gates_t3 = 36
let gates_t4 = 30
let gates_s0 = 2
let gates_s1 = 4
let gates_s2 = 3
let gates_s3 = 6
let gates_s4 = 9
let gates_d0 = 1
let gates_d1 = 1
let gates_d2 = 20
let gates_d3 = 20
let gates_d4 = 20
let finger_t0 = 5
let finger_t1 = 10
let finger_t2 = 25
let finger_t3 = 25
let finger_t4 = 25
let finger_s0 = 8
let finger_s1 = 8
let finger_s2 = 10
let finger_s3 = 10
let finger_s4 = 10
let finger_d0 = 6
let finger_d1 = 12
let finger_d2 = 23.5
let finger_d3 = 27
let finger_d4 = 25.5

* p-well inside the nwell ring and the nwell ring's outer edge, fF; the kit's
* junction values beside them for comparison
foreach name t0 t1 t2 t3 t4 s0 s1 s2 s3 s4 d0 d1 d2 d3 d4
  let pwell_x = 1.2*gates_$name + 4.3
  let pwell_y = finger_$name + 4.5
  let nwell_x = 1.2*gates_$name + 7.4
  let nwell_y = finger_$name + 7.6
  let cpw = 0.12*pwell_x*pwell_y
  let cdn = 0.12*nwell_x*nwell_y
  let cpw_kit = 0.214*pwell_x*pwell_y + 0.247*2*(pwell_x + pwell_y)
  let cdn_kit = 0.0295*nwell_x*nwell_y + 0.55*2*(nwell_x + nwell_y)
  let cpw_farad = cpw*1e-15
  let cdn_farad = cdn*1e-15
  alter cpw_$name = $&cpw_farad
  alter cdn_$name = $&cdn_farad
  echo "{$name}_pwell_ff = $&cpw"
  echo "{$name}_pwell_kit_ff = $&cpw_kit"
  echo "{$name}_dnwell_ff = $&cdn"
  echo "{$name}_dnwell_kit_ff = $&cdn_kit"
end

op
let vb = v(vbias)
let vw = v(vwell_bias)
echo "vbias_v = $&vb"
echo "vwell_v = $&vw"
alter vbx dc = $&vb
alter vwell dc = $&vw

setplot const
let w_t0 = 10
let w_t1 = 20
let w_t2 = 500
let w_t3 = 600
let w_t4 = 600
let wk_t2 = 400
let wk_t3 = 300
let wk_t4 = 150
let w_s0 = 16
let w_s1 = 32
let w_s2 = 30
let w_s3 = 60
let w_s4 = 90
let omega = 2*pi*2.45e9
foreach gate 1 0
  if $gate = 0
    alter vg dc = 0
    set state = off
  else
    set state = on
  end

  * drain ports driven
  ac lin 11 2.4e9 2.5e9
  set first = $curplot
  foreach name t0 t1 t2 t3 t4 s0 s1 s2 s3 s4
    let y11 = -i(vd_$name)
    let y21 = -i(vs_$name)
    let y11_{$name} = y11
    let y21_{$name} = y21
    let z = -1/y21
    let ron_w = real(z[5])*const.w_$name/1000
    let cser = -imag(y21[5])/const.omega*1e15
    let cshunt = imag(y11[5]+y21[5])/const.omega*1e15
    if $gate = 1
      echo "{$name}_ron_w_kohm_um = $&ron_w"
    else
      echo "{$name}_coff_ff = $&cser"
    end
    echo "{$name}_{$state}_cshunt_ff = $&cshunt"
    alter vd_$name ac = 0
    alter vs_$name ac = 1
  end
  foreach name t2 t3 t4
    let y31_{$name} = -i(vk_$name)
  end
  foreach name d0 d1 d2 d3 d4
    let y11 = -i(vn_$name)
    let cdummy = imag(y11[5])/const.omega*1e15
    echo "{$name}_{$state}_c_ff = $&cdummy"
    wrdata dummy_{$name}_{$state}.txt y11
  end

  * source ports driven; the channel charge makes y12 differ from y21
  ac lin 11 2.4e9 2.5e9
  set second = $curplot
  foreach name t0 t1 s0 s1 s2 s3 s4
    let y11 = {$first}.y11_{$name}
    let y21 = {$first}.y21_{$name}
    let y12 = -i(vd_$name)
    let y22 = -i(vs_$name)
    wrdata switch_{$name}_{$state}.txt y11 y21 y12 y22
    alter vd_$name ac = 1
    alter vs_$name ac = 0
  end
  foreach name t2 t3 t4
    let y12_{$name} = -i(vd_$name)
    let y22_{$name} = -i(vs_$name)
    let y32_{$name} = -i(vk_$name)
    alter vs_$name ac = 0
    alter vk_$name ac = 1
  end

  * tracking ports driven
  ac lin 11 2.4e9 2.5e9
  foreach name t2 t3 t4
    let y11 = {$first}.y11_{$name}
    let y21 = {$first}.y21_{$name}
    let y31 = {$first}.y31_{$name}
    let y12 = {$second}.y12_{$name}
    let y22 = {$second}.y22_{$name}
    let y32 = {$second}.y32_{$name}
    let y13 = -i(vd_$name)
    let y23 = -i(vs_$name)
    let y33 = -i(vk_$name)
    let zk = -1/y23
    let ron_k = real(zk[5])*const.wk_$name/1000
    echo "{$name}_{$state}_tracking_ron_w_kohm_um = $&ron_k"
    wrdata switch_{$name}_{$state}.txt y11 y21 y31 y12 y22 y32 y13 y23 y33
    alter vk_$name ac = 0
    alter vd_$name ac = 1
  end
  destroy $first
  destroy $second
end
.endc
.end
