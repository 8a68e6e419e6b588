bias loop: loop gain of the vbe-referenced source from two injections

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

* supplies and logic, nominal mode at code 16 with half on
vdd vdd 0 {vdd}
vs1 s1 0 {vdd}
vs0 s0 0 0
vt4 t4 0 {vdd}
vh h 0 {vdd}
rs1 s1 sel1 1k
rs0 s0 sel0 1k
rt4 t4 b4 1k
rt3 0 b3 1k
rt2 0 b2 1k
rt1 0 b1 1k
rt0 0 b0 1k
rh h half 1k

xbias vdd 0 vbias pref sel1 sel0 sleep idac lna_bias
xdac vdd 0 pref idac b4 b3 b2 b1 b0 half lna_trim_dac
xcas vdd 0 vcas sleep lna_cascode_bias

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

* injections: a current into pref, and a voltage on sleep, which reaches the loop's high-impedance
* node c1 only through the gate-drain capacitance of its sleep clamp
iinj 0 pref dc 0 ac 1u
vsl slac 0 dc 0 ac 0
csl slac sleep 1

.option rshunt=1e12
.nodeset v(pref)=0.85 v(xbias.vr)=0.6 v(xbias.c1)=1.0 v(vbias)=0.8 v(vcas)=1.45 v(xbias.run)={vdd}

.control
ac dec 40 1k 1g
let forward = v(xbias.c1) / v(pref)
alter iinj ac = 0
alter vsl ac = 1
ac dec 40 1k 1g
let back = v(pref) / v(xbias.c1)

* the return ratio with the loop cut at the gate of the feedback nmos
let loop = -back * ac1.forward
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac loop_dc_db find loop_db at=1k
meas ac crossover_hz when loop_db=0 fall=1
meas ac loop_phase_deg find loop_deg when loop_db=0 fall=1
let crossover_mhz = crossover_hz / 1e6
print crossover_mhz
let phase_margin_deg = 180 + loop_phase_deg
print phase_margin_deg
.endc
.end
