* supplies, the bench's reference, enable, clock and mode, the IP and its mixer load
* the including deck sets en_on, clk_on, mode1_on, mode0_on and iref_amps
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vvref vref 0 {vdd}
iref vref iref_pin {iref_amps}

* enable, clock and mode through 100 ohm with 1 ns edges
ven en_src 0 pulse(0 {vddd*en_on} 50n 1n 1n 10u 20u)
ren en_src en 100
vclk clk_src 0 pulse(0 {vddd*clk_on} 0 1n 1n 49n 100n)
rclk clk_src clk 100
vmode1 mode1_src 0 {vddd*mode1_on}
rmode1 mode1_src mode1 100
vmode0 mode0_src 0 {vddd*mode0_on}
rmode0 mode0_src mode0 100

xdut vdd vddd 0 inp inn outp outn iref_pin en clk mode1 mode0 done lna

* mixer input a side, ac-coupled
ccp outp mixp 2p
rmp mixp 0 2k
cmp mixp 0 150f
ccn outn mixn 2p
rmn mixn 0 2k
cmn mixn 0 150f
