lna sleep: supply current with EN low, from a transient started at the sleep operating point
.include $ROOT/netlist/lna.sp
.include $ROOT/netlist/lna_analog.sp

* EN, CLK and MODE low; the bench's reference is off while the IP sleeps
.param en_on=0 clk_on=0 mode1_on=0 mode0_on=0 iref_amps=0
.include $ROOT/benches/lna_fixture.sp
rsp inp 0 50
rsn inn 0 50

.tran 1n 1u
.save i(vvdd) i(vvddd)
.meas tran ivdd avg i(vvdd) from=0.5u to=1u
.meas tran ivddd avg i(vvddd) from=0.5u to=1u
.meas tran current_ua param='(abs(ivdd)+abs(ivddd))*1e6'
.end
