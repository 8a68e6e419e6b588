lna function: enable, calibrate on transistors, then amplify a 5.2 GHz tone
.include $ROOT/netlist/lna.sp
.include $ROOT/netlist/lna_analog.sp
.param en_on=1 clk_on=1 mode1_on=1 mode0_on=0 iref_amps=50u
.include $ROOT/benches/lna_fixture.sp

* 100 ohm differential source, -40 dBm available from 1.0 us and -22 dBm from 1.015 us, each step at a zero of the
* tone. A source gated on v(done) slowed the transient at ss_cold more than fivefold, so the tone runs by time and a
* calibration that has not finished by 1.0 us fails the gain rows instead.
.param freq=5.2g
.param emf_small=8.944m
.param emf_large=71.03m
vsrcp srcp tonep sin(0 {0.5*emf_small} {freq} 1.0u)
vtonep tonep 0 sin(0 {0.5*(emf_large-emf_small)} {freq} 1.015u)
vsrcn srcn tonen sin(0 {-0.5*emf_small} {freq} 1.0u)
vtonen tonen 0 sin(0 {-0.5*(emf_large-emf_small)} {freq} 1.015u)
rsp srcp inp 50
rsn srcn inn 50

.tran 0.5n 1.03u
.save v(done) v(inp) v(inn) v(mixp) v(mixn) v(srcp) v(srcn)

.meas tran t_done when v(done)={0.5*vddd} rise=1

* quadrature components over 52 periods (10 ns), the tone settled for 5 ns
.meas tran in_cos_small integ par('(v(inp)-v(inn))*cos(6.283185307*freq*time)') from=1.004u to=1.014u
.meas tran in_sin_small integ par('(v(inp)-v(inn))*sin(6.283185307*freq*time)') from=1.004u to=1.014u
.meas tran out_cos_small integ par('(v(mixp)-v(mixn))*cos(6.283185307*freq*time)') from=1.004u to=1.014u
.meas tran out_sin_small integ par('(v(mixp)-v(mixn))*sin(6.283185307*freq*time)') from=1.004u to=1.014u
.meas tran gain_db param='t_done < 1.0e-6 ? 10*log10((out_cos_small^2+out_sin_small^2)/(in_cos_small^2+in_sin_small^2)) : -100'

* transducer gain, the mixer over half the source emf, at both levels
.meas tran emf_cos_small integ par('(v(srcp)-v(srcn))*cos(6.283185307*freq*time)') from=1.004u to=1.014u
.meas tran emf_sin_small integ par('(v(srcp)-v(srcn))*sin(6.283185307*freq*time)') from=1.004u to=1.014u
.meas tran transducer_gain_db param='t_done < 1.0e-6 ? 10*log10(4*(out_cos_small^2+out_sin_small^2)/(emf_cos_small^2+emf_sin_small^2)) : -100'

.meas tran in_cos_large integ par('(v(inp)-v(inn))*cos(6.283185307*freq*time)') from=1.019u to=1.029u
.meas tran in_sin_large integ par('(v(inp)-v(inn))*sin(6.283185307*freq*time)') from=1.019u to=1.029u
.meas tran out_cos_large integ par('(v(mixp)-v(mixn))*cos(6.283185307*freq*time)') from=1.019u to=1.029u
.meas tran out_sin_large integ par('(v(mixp)-v(mixn))*sin(6.283185307*freq*time)') from=1.019u to=1.029u
.meas tran port_gain_m22dbm_db param='10*log10((out_cos_large^2+out_sin_large^2)/(in_cos_large^2+in_sin_large^2))'
.meas tran emf_cos_large integ par('(v(srcp)-v(srcn))*cos(6.283185307*freq*time)') from=1.019u to=1.029u
.meas tran emf_sin_large integ par('(v(srcp)-v(srcn))*sin(6.283185307*freq*time)') from=1.019u to=1.029u
.meas tran transducer_gain_m22dbm_db param='10*log10(4*(out_cos_large^2+out_sin_large^2)/(emf_cos_large^2+emf_sin_large^2))'
.meas tran compression_m22dbm_db param='transducer_gain_db-transducer_gain_m22dbm_db'
.end
