lna function: enable, calibrate on transistors, then amplify a 5.2 GHz tone
* run by benches/deck.py, which chooses the solver and inlines the includes
.include $ROOT/netlist/lna.sp
.include $ROOT/netlist/lna_analog.sp
.param en_on=1 clk_on=1 mode1_on=1 mode0_on=0 iref_amps=50u
.include $ROOT/benches/lna_fixture.sp

* 100 ohm differential source as its Norton equivalent, 50 ohm a side to ground and a current source, so that the
* matrix is the trim bench's and the calibration runs as it does there; -40 dBm available from 1.0 us and -22 dBm
* from 1.010 us, each step at a zero of the tone. DONE rises at 0.90 us, and a calibration that has not finished by
* 1.0 us fails the gain rows.
.param freq=5.2g
.param emf_small=8.944m
.param emf_large=71.03m
rsp inp 0 50
rsn inn 0 50
isp 0 inp sin(0 {0.5*emf_small/50} {freq} 1.0u)
isq 0 inp sin(0 {0.5*(emf_large-emf_small)/50} {freq} 1.010u)
isn 0 inn sin(0 {-0.5*emf_small/50} {freq} 1.0u)
iso 0 inn sin(0 {-0.5*(emf_large-emf_small)/50} {freq} 1.010u)

.save v(vddd) v(done) v(inp) v(inn) v(mixp) v(mixn)

* The quadrature sums are taken from the stored waveforms after the run, because .meas par() expressions run as
* behavioural sources through the whole calibration. The control section cannot read .param values, so the tone's
* frequency and the emf's levels (the Norton currents times 100 ohm) are written again below.
.control
tran 0.5n 1.018u
let vddd_half = 0.5 * v(vddd)[0]
meas tran t_done when v(done)=$&vddd_half rise=1

let phase = 2 * pi * 5.2e9 * time
let port = v(inp) - v(inn)
let mixer = v(mixp) - v(mixn)
let emf = ((time gt 1.0e-6) * (time lt 1.010e-6) * 8.944e-3 + (time ge 1.010e-6) * 71.03e-3) * sin(phase)
let port_cos = port * cos(phase)
let port_sin = port * sin(phase)
let mixer_cos = mixer * cos(phase)
let mixer_sin = mixer * sin(phase)
let emf_cos = emf * cos(phase)
let emf_sin = emf * sin(phase)

* over 26 periods (5 ns) of each level, the tone settled for 3 ns
meas tran in_cos_small integ port_cos from=1.003u to=1.008u
meas tran in_sin_small integ port_sin from=1.003u to=1.008u
meas tran out_cos_small integ mixer_cos from=1.003u to=1.008u
meas tran out_sin_small integ mixer_sin from=1.003u to=1.008u
meas tran emf_cos_small integ emf_cos from=1.003u to=1.008u
meas tran emf_sin_small integ emf_sin from=1.003u to=1.008u
meas tran in_cos_large integ port_cos from=1.013u to=1.018u
meas tran in_sin_large integ port_sin from=1.013u to=1.018u
meas tran out_cos_large integ mixer_cos from=1.013u to=1.018u
meas tran out_sin_large integ mixer_sin from=1.013u to=1.018u
meas tran emf_cos_large integ emf_cos from=1.013u to=1.018u
meas tran emf_sin_large integ emf_sin from=1.013u to=1.018u

* port gain, and transducer gain (the mixer over half the source emf), at both levels
let gain_db = 10 * log10((out_cos_small^2 + out_sin_small^2) / (in_cos_small^2 + in_sin_small^2))
let transducer_gain_db = 10 * log10(4 * (out_cos_small^2 + out_sin_small^2) / (emf_cos_small^2 + emf_sin_small^2))
let port_gain_m22dbm_db = 10 * log10((out_cos_large^2 + out_sin_large^2) / (in_cos_large^2 + in_sin_large^2))
let transducer_gain_m22dbm_db = 10 * log10(4 * (out_cos_large^2 + out_sin_large^2) / (emf_cos_large^2 + emf_sin_large^2))
let compression_m22dbm_db = transducer_gain_db - transducer_gain_m22dbm_db
if t_done > 1.0e-6
let gain_db = -100
let transducer_gain_db = -100
end
print gain_db transducer_gain_db port_gain_m22dbm_db transducer_gain_m22dbm_db compression_m22dbm_db
.endc
.end
