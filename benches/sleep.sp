lna sleep: supply current with EN low, then with MODE at 00 and EN high after a calibration, from one transient
* run by benches/deck.py, which chooses the solver and inlines the includes
.include $ROOT/netlist/lna.sp
.include $ROOT/netlist/lna_analog.sp

* supplies and the bench's reference, which is off while EN is low
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vvref vref 0 {vdd}
iref vref iref_pin pwl(0 0 1u 0 1.001u 50u)

* EN low with CLK stopped up to 1 us, then CLK at 10 MHz, EN high in the nominal mode (DONE at 1.9 us), and MODE
* to 00 at 2 us with EN still high; each through 100 ohm with 1 ns edges
ven en_src 0 pulse(0 {vddd} 1.05u 1n 1n 10u 20u)
ren en_src en 100
vclk clk_src 0 pulse(0 {vddd} 1u 1n 1n 49n 100n)
rclk clk_src clk 100
vmode1 mode1_src 0 pwl(0 0 1u 0 1.001u {vddd} 2u {vddd} 2.001u 0)
rmode1 mode1_src mode1 100
vmode0 mode0_src 0 0
rmode0 mode0_src mode0 100

xdut vdd vddd 0 inp inn outp outn iref_pin en clk mode1 mode0 done lna
rsp inp 0 50
rsn inn 0 50

* mixer input a side, ac-coupled
ccp outp mixp 2p
rmp mixp 0 2k
cmp mixp 0 150f
ccn outn mixn 2p
rmn mixn 0 2k
cmn mixn 0 150f

.tran 1n 3.7u
.save i(vvdd) i(vvddd) v(vddd) v(done) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0)

* EN low
.meas tran ivdd_en_low avg i(vvdd) from=0.5u to=1u
.meas tran ivddd_en_low avg i(vvddd) from=0.5u to=1u

* MODE at 00 with EN high, over whole clock periods from 1.2 us after MODE fell
.meas tran ivdd_mode_sleep avg i(vvdd) from=3.2u to=3.7u
.meas tran ivddd_mode_sleep avg i(vvddd) from=3.2u to=3.7u

* the code after calibration and in sleep, and DONE held
.meas tran vddd_level find v(vddd) at=0
.meas tran done_in_sleep find v(done) at=3.65u
.meas tran bit4_calibrated find v(xdut.t4) at=1.98u
.meas tran bit3_calibrated find v(xdut.t3) at=1.98u
.meas tran bit2_calibrated find v(xdut.t2) at=1.98u
.meas tran bit1_calibrated find v(xdut.t1) at=1.98u
.meas tran bit0_calibrated find v(xdut.t0) at=1.98u
.meas tran bit4_in_sleep find v(xdut.t4) at=3.65u
.meas tran bit3_in_sleep find v(xdut.t3) at=3.65u
.meas tran bit2_in_sleep find v(xdut.t2) at=3.65u
.meas tran bit1_in_sleep find v(xdut.t1) at=3.65u
.meas tran bit0_in_sleep find v(xdut.t0) at=3.65u
.end
