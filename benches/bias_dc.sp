bias network dc: side current against code and mode, vcas, sleep current

.subckt hbt4 c b e
xq1 c b e 0 npn13G2 Nx=1
xq2 c b e 0 npn13G2 Nx=1
xq3 c b e 0 npn13G2 Nx=1
xq4 c b e 0 npn13G2 Nx=1
.ends
.subckt hbt16 c b e
x1 c b e hbt4
x2 c b e hbt4
x3 c b e hbt4
x4 c b e hbt4
.ends
.subckt ru4 a b
xr1 a n1 0 rppd w=0.5u l=3.5u b=0
xr2 n1 n2 0 rppd w=0.5u l=3.5u b=0
xr3 n2 n3 0 rppd w=0.5u l=3.5u b=0
xr4 n3 b 0 rppd w=0.5u l=3.5u b=0
.ends
.subckt ru3 a b
xr1 a n1 0 rppd w=0.5u l=3.5u b=0
xr2 n1 n2 0 rppd w=0.5u l=3.5u b=0
xr3 n2 b 0 rppd w=0.5u l=3.5u b=0
.ends

* supplies and logic drive
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vddc vddc 0 {vdd}
vs1 s1 0 {vdd}
vs0 s0 0 0
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vh h 0 {vdd}
rs1 s1 sel1 1k
rs0 s0 sel0 1k
rt4 t4 b4 1k
rt3 t3 b3 1k
rt2 t2 b2 1k
rt1 t1 b1 1k
rt0 t0 b0 1k
rh h half 1k

xbias vddb 0 vbias pref sel1 sel0 sleep idac lna_bias
xdac vddb 0 pref idac b4 b3 b2 b1 b0 half lna_trim_dac
xcas vddc 0 vcas sleep lna_cascode_bias

* core stand-in, side p
xrbp vbias bp ru4
x1p mp bp ep hbt16
x2p mp bp ep hbt16
x3p mp bp ep hbt16
rep ep 0 0.5
vsp mp mpc 0
xc1p cp vcas mpc hbt4
xc2p cp vcas mpc hbt4
xc3p cp vcas mpc hbt4
rtp vdd cp 2

* side n
xrbn vbias bn ru4
x1n mn bn en hbt16
x2n mn bn en hbt16
x3n mn bn en hbt16
ren en 0 0.5
vsn mn mnc 0
xc1n cn vcas mnc hbt4
xc2n cn vcas mnc hbt4
xc3n cn vcas mnc hbt4
rtn vdd cn 2

* replica, rer = 0.5 * 48/64
xrbr vbias br ru3
x1r mr br er hbt16
x2r mr br er hbt16
x3r mr br er hbt16
x4r mr br er hbt16
rer er 0 0.375
xc1r cr vcas mr hbt16
vsr vdd cr 0

* a shunt of 1 Tohm on every node lets the operating point converge through the idle resistor strings
.option rshunt=1e12
.nodeset v(pref)=0.85 v(xbias.vr)=0.6 v(xbias.c1)=1.0 v(vbias)=0.8 v(vcas)=1.45 v(xbias.run)={vdd}

.control
* values carried between analyses go through variables, because each op starts a new plot

* nominal mode, code 0, 16 and 31, half on
op
let side_code16_ma = -i(vsp) * 1000
print side_code16_ma
set code16 = "$&side_code16_ma"
let vcas_active_v = v(vcas)
print vcas_active_v
let replica_ratio = i(vsr) / -i(vsp) * 48 / 64
print replica_ratio
let bias_supply_ua = -1e6 * i(vddb)
print bias_supply_ua
let divider_supply_ua = -1e6 * i(vddc)
print divider_supply_ua
alter vt4 dc = 0
op
let side_code0_ma = -i(vsp) * 1000
print side_code0_ma
set code0 = "$&side_code0_ma"
alter vt4 dc = {vdd}
alter vt3 dc = {vdd}
alter vt2 dc = {vdd}
alter vt1 dc = {vdd}
alter vt0 dc = {vdd}
op
let side_code31_ma = -i(vsp) * 1000
print side_code31_ma
let lsb_pct = 100 * (side_code31_ma - $code0) / 31 / $code16
print lsb_pct
let trim_code = (2.5 - $code0) / (side_code31_ma - $code0) * 31
print trim_code
let untrimmed_error_pct = 100 * abs($code16 / 2.5 - 1)
print untrimmed_error_pct

* low and high modes at code 16
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
alter vs1 dc = 0
alter vs0 dc = {vdd}
op
let side_low_ma = -i(vsp) * 1000
print side_low_ma
alter vs1 dc = {vdd}
op
let side_high_ma = -i(vsp) * 1000
print side_high_ma

* sleep: vcas from the operating point, supply current from a transient
alter vs1 dc = 0
alter vs0 dc = 0
op
let vcas_sleep_v = v(vcas)
print vcas_sleep_v
let vbias_sleep_v = v(vbias)
print vbias_sleep_v
tran 10n 2u
let supply_ua = -1e6 * (i(vddb) + i(vddc))
meas tran sleep_current_ua avg supply_ua from=1u to=2u
.endc
.end
