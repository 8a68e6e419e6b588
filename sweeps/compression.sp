lna compression: calibrate on transistors, then step a 5.2 GHz tone from -40 to 0 dBm available
.include $ROOT/netlist/lna.sp
.include $ROOT/netlist/lna_analog.sp
.param en_on=1 clk_on=1 mode1_on=1 mode0_on=0 iref_amps=50u
.include $ROOT/benches/lna_fixture.sp

* 100 ohm differential source after DONE, 15 ns a level; emf in volts for the available power
vemf emf 0 pwl(0 0 1000.0n 0 1000.5n 0.0089443 1015.0n 0.0089443
+ 1015.5n 0.028284 1030.0n 0.028284 1030.5n 0.071047 1045.0n 0.071047
+ 1045.5n 0.1126 1060.0n 0.1126 1060.5n 0.17846 1075.0n 0.17846
+ 1075.5n 0.28284 1090.0n 0.28284 1090.5n 0.39953 1105.0n 0.39953
+ 1105.5n 0.56435 1120.0n 0.56435 1120.5n 0.71047 1135.0n 0.71047
+ 1135.5n 0.89443 1150.0n 0.89443)
bsrcp srcp 0 v='(v(done) > 0.5*vddd ? 1 : 0) * v(emf) * 0.5 * sin(6.283185307*5.2e9*time)'
bsrcn srcn 0 v='-(v(done) > 0.5*vddd ? 1 : 0) * v(emf) * 0.5 * sin(6.283185307*5.2e9*time)'
rsp srcp inp 50
rsn srcn inn 50

.save v(vddd) v(done) v(inp) v(inn) v(mixp) v(mixn)

* the logic's co-simulation cannot restart, so the transient runs from the control section alone
.control
tran 0.5n 1.15u
let vddd_half = 0.5 * v(vddd)[0]
meas tran t_done when v(done)=$&vddd_half rise=1
let phase = 6.283185307 * 5.2e9 * time
let in_cos = (v(inp) - v(inn)) * cos(phase)
let in_sin = (v(inp) - v(inn)) * sin(phase)
let out_cos = (v(mixp) - v(mixn)) * cos(phase)
let out_sin = (v(mixp) - v(mixn)) * sin(phase)

* gain at each level over its last 10 ns
compose attenuation values 40 30 22 18 14 10 7 4 2 0
let index = 0
let found = 0
let p1db_dbm = 0
while index < 10
  let from = 1.005e-6 + index * 15e-9
  let to = from + 10e-9
  meas tran ic integ in_cos from=$&from to=$&to
  meas tran is integ in_sin from=$&from to=$&to
  meas tran oc integ out_cos from=$&from to=$&to
  meas tran os integ out_sin from=$&from to=$&to
  let gain = 10 * log10((oc^2 + os^2) / (ic^2 + is^2))
  let level = -attenuation[index]
  echo "compression_point: level_dbm $&level gain_db $&gain"
  if index = 0
    let small_signal_db = gain
  end
  if index > 0 & found = 0 & gain < small_signal_db - 1
    let p1db_dbm = last_level + (level - last_level) * (last_gain - small_signal_db + 1) / (last_gain - gain)
    let found = 1
  end
  let last_level = level
  let last_gain = gain
  let index = index + 1
end
print small_signal_db
if found = 1
  print p1db_dbm
else
  echo "p1db_above_dbm = 0"
end
.endc
.end
