level shifters with their loads
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, the shifters apart from drivers and loads
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vdrv vdrv 0 {vddd}
vnovddd novddd 0 0

* level_up driven by a kit buffer, loaded by 20 fF of dac switch gates
vain ain 0 pulse(0 {vddd} 50n 0.1n 0.1n 50n 200n)
xbufa a ain vdrv 0 sg13g2_buf_1
xup vdd vddd 0 a yup lna_level_up
xwyup yup 0 cparasitic c=20f

* level_down from a vdd-level source, loaded by a kit buffer
vdin din 0 pulse(0 {vdd} 50n 0.1n 0.1n 50n 200n)
rdin din adn 5k
xdown vddd 0 adn ydn lna_level_down
xbufy ybuf ydn vdrv 0 sg13g2_buf_1

* level_up without vddd, input held low
rnoa anov 0 10k
xupoff vdd novddd 0 anov ynov lna_level_up
xwynov ynov 0 cparasitic c=20f

.control
tran 0.01n 200n
let hd = {vddd} / 2
let hv = {vdd} / 2
meas tran up_rise when v(a)=hd rise=1 
meas tran up_rise_out when v(yup)=hv rise=1
meas tran up_fall when v(a)=hd fall=1
meas tran up_fall_out when v(yup)=hv fall=1
meas tran dn_rise when v(adn)=hv rise=1
meas tran dn_rise_out when v(ydn)=hd rise=1
meas tran dn_fall when v(adn)=hv fall=1
meas tran dn_fall_out when v(ydn)=hd fall=1
let up_delay_rise_ns = (up_rise_out - up_rise) * 1e9
let up_delay_fall_ns = (up_fall_out - up_fall) * 1e9
let down_delay_rise_ns = (dn_rise_out - dn_rise) * 1e9
let down_delay_fall_ns = (dn_fall_out - dn_fall) * 1e9

* static currents, input low then high
meas tran ivdd_low avg i(vvdd) from=30n to=45n
meas tran ivddd_low avg i(vvddd) from=30n to=45n
meas tran ivdd_high avg i(vvdd) from=80n to=95n
meas tran ivddd_high avg i(vvddd) from=80n to=95n
let static_vdd_ua = max(abs(ivdd_low), abs(ivdd_high)) * 1e6
let static_vddd_ua = max(abs(ivddd_low), abs(ivddd_high)) * 1e6
meas tran ynov_max max v(ynov) from=20n to=200n

echo "up_delay_rise_ns = $&up_delay_rise_ns"
echo "up_delay_fall_ns = $&up_delay_fall_ns"
echo "down_delay_rise_ns = $&down_delay_rise_ns"
echo "down_delay_fall_ns = $&down_delay_fall_ns"
echo "static_vdd_ua = $&static_vdd_ua"
echo "static_vddd_ua = $&static_vddd_ua"
echo "y_without_vddd_v = $&ynov_max"
.endc
.end
