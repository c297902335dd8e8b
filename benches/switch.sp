switch block bench
* ==============================================================================
* switch.sp   two-ports of every switch size, charge dummy admittances
* ==============================================================================
* Each switch sits between two ideal AC ports at vbias with its own feeds, as
* in the core. Port 1 (drain) is driven and port 2 shorted, so y11 = -i(vd)
* and y21 = -i(vs), then the other way round for y12 and y22. Each charge
* dummy is a one-port, y11 = -i(vn). The port and well levels are copied from
* an unloaded bias block at the corner's vddh.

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
Xt0   d_t0 s_t0 g vwell vddh vss spanstep_switch w=50 nf=4 rgate=100k
Vd_t1 d_t1 vbx dc 0 ac 1
Vs_t1 s_t1 vbx dc 0 ac 0
Xt1   d_t1 s_t1 g vwell vddh vss spanstep_switch w=100 nf=10 rgate=60k
Vd_t2 d_t2 vbx dc 0 ac 1
Vs_t2 s_t2 vbx dc 0 ac 0
Xt2   d_t2 s_t2 g vwell vddh vss spanstep_switch w=400 nf=40 rgate=30k
Vd_t3 d_t3 vbx dc 0 ac 1
Vs_t3 s_t3 vbx dc 0 ac 0
Xt3   d_t3 s_t3 g vwell vddh vss spanstep_switch w=600 nf=60 rgate=20k
Vd_t4 d_t4 vbx dc 0 ac 1
Vs_t4 s_t4 vbx dc 0 ac 0
Xt4   d_t4 s_t4 g vwell vddh vss spanstep_switch w=800 nf=80 rgate=15k
Vd_s0 d_s0 vbx dc 0 ac 1
Vs_s0 s_s0 vbx dc 0 ac 0
Xs0   d_s0 s_s0 g vwell vddh vss spanstep_switch w=10 nf=2 rgate=200k
Vd_s1 d_s1 vbx dc 0 ac 1
Vs_s1 s_s1 vbx dc 0 ac 0
Xs1   d_s1 s_s1 g vwell vddh vss spanstep_switch w=20 nf=2 rgate=200k
Vd_s2 d_s2 vbx dc 0 ac 1
Vs_s2 s_s2 vbx dc 0 ac 0
Xs2   d_s2 s_s2 g vwell vddh vss spanstep_switch w=50 nf=4 rgate=100k
Vd_s3 d_s3 vbx dc 0 ac 1
Vs_s3 s_s3 vbx dc 0 ac 0
Xs3   d_s3 s_s3 g vwell vddh vss spanstep_switch w=100 nf=10 rgate=100k
Vd_s4 d_s4 vbx dc 0 ac 1
Vs_s4 s_s4 vbx dc 0 ac 0
Xs4   d_s4 s_s4 g vwell vddh vss spanstep_switch w=200 nf=20 rgate=60k

* ------------------------------------------------------------------------------
* Charge dummies of the core, gate line shared with the switches
* ------------------------------------------------------------------------------
Vn_d0 n_d0 vbx dc 0 ac 1
Xd0   n_d0 g vwell vddh vss spanstep_dummy w=40 nf=4
Vn_d1 n_d1 vbx dc 0 ac 1
Xd1   n_d1 g vwell vddh vss spanstep_dummy w=80 nf=8
Vn_d2 n_d2 vbx dc 0 ac 1
Xd2   n_d2 g vwell vddh vss spanstep_dummy w=360 nf=36
Vn_d3 n_d3 vbx dc 0 ac 1
Xd3   n_d3 g vwell vddh vss spanstep_dummy w=540 nf=54
Vn_d4 n_d4 vbx dc 0 ac 1
Xd4   n_d4 g vwell vddh vss spanstep_dummy w=700 nf=70

.control
set wr_singlescale
set wr_vecnames
op
let vb = v(vbias)
let vw = v(vwell_bias)
echo "vbias_v = $&vb"
echo "vwell_v = $&vw"
alter vbx dc = $&vb
alter vwell dc = $&vw

setplot const
let w_t0 = 50
let w_t1 = 100
let w_t2 = 400
let w_t3 = 600
let w_t4 = 800
let w_s0 = 10
let w_s1 = 20
let w_s2 = 50
let w_s3 = 100
let w_s4 = 200
foreach gate 1 0
  if $gate = 0
    alter vg dc = 0
    set state = off
  else
    set state = on
  end
  ac lin 11 2.4e9 2.5e9
  set forward = $curplot
  let omega = 2*pi*2.45e9
  foreach name t0 t1 t2 t3 t4 s0 s1 s2 s3 s4
    let y11 = -i(vd_$name)
    let y21 = -i(vs_$name)
    let y11_{$name} = y11
    let y21_{$name} = y21
    let z = -1/y21
    let ron_w = real(z[5])*w_$name/1000
    let cser = -imag(y21[5])/omega*1e15
    let cshunt = imag(y11[5]+y21[5])/omega*1e15
    if $gate = 1
      echo "{$name}_ron_w_kohm_um = $&ron_w"
    else
      echo "{$name}_coff_ff = $&cser"
    end
    echo "{$name}_{$state}_cshunt_ff = $&cshunt"
    alter vd_$name ac = 0
    alter vs_$name ac = 1
  end
  foreach name d0 d1 d2 d3 d4
    let y11 = -i(vn_$name)
    let cdummy = imag(y11[5])/omega*1e15
    echo "{$name}_{$state}_c_ff = $&cdummy"
    wrdata dummy_{$name}_{$state}.txt y11
  end

  * the channel charge makes y12 differ from y21, so drive the source too
  ac lin 11 2.4e9 2.5e9
  foreach name t0 t1 t2 t3 t4 s0 s1 s2 s3 s4
    let y11 = {$forward}.y11_{$name}
    let y21 = {$forward}.y21_{$name}
    let y12 = -i(vd_$name)
    let y22 = -i(vs_$name)
    wrdata switch_{$name}_{$state}.txt y11 y21 y12 y22
    alter vd_$name ac = 1
    alter vs_$name ac = 0
  end
  destroy $forward
end
.endc
.end
