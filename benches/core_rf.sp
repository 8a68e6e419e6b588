core_rf: lna_core with a stand-in bias, lumped inductors and the mixer load

.param lb=2.2n le=0.476n lt=0.98n
.param w0=6.2832*5.2e9

* supplies and stand-in bias
vdd vdd 0 {vdd}
vcas vcas 0 {0.88*vdd}
ibias vdd vbias dc 416u
xqd1 vbias dbase ded 0 npn13G2 Nx=1
xqd2 vbias dbase ded 0 npn13G2 Nx=1
xqd3 vbias dbase ded 0 npn13G2 Nx=1
xqd4 vbias dbase ded 0 npn13G2 Nx=1
xqd5 vbias dbase ded 0 npn13G2 Nx=1
xqd6 vbias dbase ded 0 npn13G2 Nx=1
xqd7 vbias dbase ded 0 npn13G2 Nx=1
xqd8 vbias dbase ded 0 npn13G2 Nx=1
xqd9 vbias dbase ded 0 npn13G2 Nx=1
xqd10 vbias dbase ded 0 npn13G2 Nx=1
xred ded 0 0 rppd w=23.93u l=0.5u b=0
xrbd1 vbias rbd1 0 rppd w=0.5u l=3.5u b=0
xrbd2 rbd1 rbd2 0 rppd w=0.5u l=3.5u b=0
xrbd3 rbd2 rbd3 0 rppd w=0.5u l=3.5u b=0
xrbd4 rbd3 rbd4 0 rppd w=0.5u l=3.5u b=0
xrbd5 rbd4 rbd5 0 rppd w=0.5u l=3.5u b=0
xrbd6 rbd5 rbd6 0 rppd w=0.5u l=3.5u b=0
xrbd7 rbd6 rbd7 0 rppd w=0.5u l=3.5u b=0
xrbd8 rbd7 rbd8 0 rppd w=0.5u l=3.5u b=0
xrbd9 rbd8 rbd9 0 rppd w=0.5u l=3.5u b=0
xrbd10 rbd9 rbd10 0 rppd w=0.5u l=3.5u b=0
xrbd11 rbd10 rbd11 0 rppd w=0.5u l=3.5u b=0
xrbd12 rbd11 rbd12 0 rppd w=0.5u l=3.5u b=0
xrbd13 rbd12 rbd13 0 rppd w=0.5u l=3.5u b=0
xrbd14 rbd13 rbd14 0 rppd w=0.5u l=3.5u b=0
xrbd15 rbd14 rbd15 0 rppd w=0.5u l=3.5u b=0
xrbd16 rbd15 rbd16 0 rppd w=0.5u l=3.5u b=0
xrbd17 rbd16 rbd17 0 rppd w=0.5u l=3.5u b=0
xrbd18 rbd17 rbd18 0 rppd w=0.5u l=3.5u b=0
xrbd19 rbd18 rbd19 0 rppd w=0.5u l=3.5u b=0
xrbd20 rbd19 rbd20 0 rppd w=0.5u l=3.5u b=0
xrbd21 rbd20 rbd21 0 rppd w=0.5u l=3.5u b=0
xrbd22 rbd21 rbd22 0 rppd w=0.5u l=3.5u b=0
xrbd23 rbd22 rbd23 0 rppd w=0.5u l=3.5u b=0
xrbd24 rbd23 dbase 0 rppd w=0.5u l=3.5u b=0
xcvb vbias 0 cap_cmim w=50u l=50u
vrep vdd repc dc 0

* core and its emitter wiring
.include $ROOT/netlist/lna_emitter_paths.sp
xdut vdd 0 outp outn bp bn emp emn vcas vbias repc repg lna_core
lwep emp wepl {l_emitter_side}
rwep wepl empw {r_emitter_side}
lwen emn wenl {l_emitter_side}
rwen wenl emnw {r_emitter_side}
rwrep repg 0 {r_emitter_replica}

* lumped inductors, q 10 at 5.2 GHz
llbp ccp lbp {lb}
rlbp lbp bp {w0*lb/10}
llbn ccn lbn {lb}
rlbn lbn bn {w0*lb/10}
llep empw lep {le}
rlep lep sep {w0*le/10}
vep sep 0 dc 0
llen emnw len {le}
rlen len sen {w0*le/10}
ven sen 0 dc 0
lltp vdd ltp {lt}
rltp ltp outp {w0*lt/10}
lltn vdd ltn {lt}
rltn ltn outn {w0*lt/10}

* input capacitors
xccp inp ccp cap_cmim w=45u l=45u
xccn inn ccn cap_cmim w=45u l=45u

* 100 ohm differential port
* The source resistors are noiseless, so that the noise figure takes the source at 290 K.
vin sp sn dc 0 ac 1
rsp sp inp 50 noisy=0
rsn sn inn 50 noisy=0
rdcp inp 0 1g noisy=0
rdcn inn 0 1g noisy=0

* mixer load, ac-coupled
cop outp mixp 10p
con outn mixn 10p
clp mixp 0 150f
cln mixn 0 150f
rlp mixp 0 2k
rln mixn 0 2k

.control
* current a side
* The bench current is scaled three times towards 2.5 mA a side, as the trim would do at this corner.
let target = 2.5e-3
let scale = 1
repeat 3
  op
  let side = (i(vep) + i(ven)) / 2
  let scale = scale * target / side
  alter ibias dc = 416e-6 * scale
end
op
let core_current_ma = (i(vep) + i(ven)) / 2 * 1000
let replica_current_ma = i(vrep) * 1000
print core_current_ma replica_current_ma

* gain and match
ac lin 41 5.0e9 5.4e9
let gain = mag(v(mixp, mixn) / v(inp, inn))
let s11 = mag(2 * v(inp, inn) - 1)
let gain_db = db(gain)[20]
let gain_band = db(gain)[15,35]
let s11_band = db(s11)[15,35]
let gain_min_db = vecmin(gain_band)
let s11_max_db = vecmax(s11_band)
print gain_db gain_min_db s11_max_db

* noise
noise v(mixp, mixn) vin lin 1 5.2e9 5.2e9
let noise_nv = inoise_spectrum * 1e9
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 100))
print noise_nv nf_db
.endc
.end
