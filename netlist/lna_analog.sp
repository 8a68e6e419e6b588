* lna_analog
* the emitter paths lie beside this file, where ngspice looks for an include's relative name
.include lna_emitter_paths.sp

.subckt lna_analog VDD VDDD GND INP INN OUTP OUTN IREF T4 T3 T2 T1 T0 HALF SEL1 SEL0 CRST CMP

* input coupling, base and emitter inductors (q 10 at 5.2 ghz, the series r stands at dc too)
xccp INP INPC cap_cmim w=45u l=45u
xccn INN INNC cap_cmim w=45u l=45u
* lb, 2.2 nh centres the match between ss_hot and ff_cold with the base lines drawn over the dummy rows
lbp INPC lbpr 2.2n
rlbp lbpr BP 7.19
lbn INNC lbnr 2.2n
rlbn lbnr BN 7.19
lep EMPW lepr 0.476n
rlep lepr GND 1.56
len EMNW lenr 0.476n
rlen lenr GND 1.56

* emitter wiring of the drawn core, which its capacitance-only extraction leaves out
lwep EMP wepl {l_emitter_side}
rwep wepl EMPW {r_emitter_side}
lwen EMN wenl {l_emitter_side}
rwen wenl EMNW {r_emitter_side}
rwrep REPG GND {r_emitter_replica}

* tank inductors
ltp VDD ltpr 0.98n
rltp ltpr OUTP 3.20
ltn VDD ltnr 0.98n
rltn ltnr OUTN 3.20

xcore VDD GND OUTP OUTN BP BN EMP EMN VCAS VBIAS REPC REPG lna_core
xbias VDD GND VBIAS PREF SEL1H SEL0H SLEEP IDAC lna_bias
xdac VDD GND PREF IDAC T4H T3H T2H T1H T0H HALFH lna_trim_dac
xcascode VDD GND VCAS SLEEP lna_cascode_bias
xcomparator VDD GND REPC IREF SLEEP CRSTH CMPH lna_comparator

* logic levels into the VDD domain and back
xup4 VDD VDDD GND T4 T4H lna_level_up
xup3 VDD VDDD GND T3 T3H lna_level_up
xup2 VDD VDDD GND T2 T2H lna_level_up
xup1 VDD VDDD GND T1 T1H lna_level_up
xup0 VDD VDDD GND T0 T0H lna_level_up
xuphalf VDD VDDD GND HALF HALFH lna_level_up
xupsel1 VDD VDDD GND SEL1 SEL1H lna_level_up
xupsel0 VDD VDDD GND SEL0 SEL0H lna_level_up
xupcrst VDD VDDD GND CRST CRSTH lna_level_up
xdown VDDD GND CMPH CMP lna_level_down
.ends
