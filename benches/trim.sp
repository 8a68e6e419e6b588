lna trim: calibration from enable on transistors
* run by benches/deck.py, which chooses the solver and inlines the includes
.include $ROOT/netlist/lna.sp
.include $ROOT/netlist/lna_analog.sp
.param en_on=1 clk_on=1 mode1_on=1 mode0_on=0 iref_amps=50u
.include $ROOT/benches/lna_fixture.sp

* quiet 50 ohm source a side
rsp inp 0 50
rsn inn 0 50

.save v(vdd) v(vddd) v(done) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0) v(xdut.xana.xbias.vr)
+ i(vvdd) i(vvddd) i(l.xdut.xana.lep) i(l.xdut.xana.len) @r.xdut.xana.rwrep[i]

* comparator nodes for the parked state after DONE
.save v(xdut.cmp) v(xdut.xana.cmph) v(xdut.xana.xcomparator.stage)

* the transient runs from the control section alone, because a second run cannot restart the logic's co-simulation
.control
tran 0.5n 1.2u

* calibration transient for the datasheet's plot, one time column and named columns
set wr_singlescale
set wr_vecnames
wrdata calibration.txt v(done) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0) v(xdut.xana.xbias.vr)
+ i(l.xdut.xana.lep) i(l.xdut.xana.len)

let vdd_level = v(vdd)[0]
let vddd_level = v(vddd)[0]
let vddd_half = 0.5 * vddd_level

* calibration time, from the enable edge at 50 ns
meas tran t_done when v(done)=$&vddd_half rise=1

* untrimmed: code 16 with the half-LSB cell off, at the end of the first decision period
meas tran side_p_untrimmed find i(l.xdut.xana.lep) at=495n
meas tran side_n_untrimmed find i(l.xdut.xana.len) at=495n

* trimmed, settled after DONE
meas tran side_p avg i(l.xdut.xana.lep) from=1.1u to=1.2u
meas tran side_n avg i(l.xdut.xana.len) from=1.1u to=1.2u
meas tran bit4 find v(xdut.t4) at=1.15u
meas tran bit3 find v(xdut.t3) at=1.15u
meas tran bit2 find v(xdut.t2) at=1.15u
meas tran bit1 find v(xdut.t1) at=1.15u
meas tran bit0 find v(xdut.t0) at=1.15u

* power from both supplies with the calibration circuits on
meas tran ivdd avg i(vvdd) from=1.1u to=1.2u
meas tran ivddd avg i(vvddd) from=1.1u to=1.2u

* replica: its emitter current, through its drawn wiring, like the sides' through LE
meas tran replica avg @r.xdut.xana.rwrep[i] from=1.1u to=1.2u

* comparator parked after DONE: its gain stage held low, CMP at a rail and still
meas tran gain_stage_after_done avg v(xdut.xana.xcomparator.stage) from=1.1u to=1.2u
meas tran comparator_output_after_done avg v(xdut.xana.cmph) from=1.1u to=1.2u
meas tran cmp_after_done avg v(xdut.cmp) from=1.1u to=1.2u
meas tran cmp_swing_after_done pp v(xdut.cmp) from=1.1u to=1.2u

* reference start-up: within 2% of its final value
meas tran vr_final find v(xdut.xana.xbias.vr) at=1.15u
let vr_settled = 0.98 * vr_final
meas tran t_settle when v(xdut.xana.xbias.vr)=$&vr_settled rise=1
let bias_settle_us = (t_settle - 50e-9) * 1e6
print bias_settle_us

* figures from the measures above
let cal_time_us = (t_done - 50e-9) * 1e6
print cal_time_us
let side_p_ma = side_p * 1e3
print side_p_ma
let side_n_ma = side_n * 1e3
print side_n_ma
let final_code = (16 * bit4 + 8 * bit3 + 4 * bit2 + 2 * bit1 + bit0) / vddd_level
print final_code
let power_mw = -(ivdd * vdd_level + ivddd * vddd_level) * 1e3
print power_mw
let gain_stage_after_done_v = gain_stage_after_done
print gain_stage_after_done_v
let comparator_output_after_done_v = comparator_output_after_done
print comparator_output_after_done_v
let cmp_after_done_v = cmp_after_done
print cmp_after_done_v
let cmp_swing_after_done_v = cmp_swing_after_done
print cmp_swing_after_done_v
.endc
.end
