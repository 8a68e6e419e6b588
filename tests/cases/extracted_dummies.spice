* small_core, extracted by Magic
.subckt small_core VDD GND OUT IN EM
Cw0 IN GND 1.5e-14
Cw1 EM GND 2.1e-14
X0 mid IN EM GND npn13g2 nx=1
X1 mid IN EM GND npn13g2 nx=1
X2 OUT VDD mid GND npn13g2 nx=1
X3 GND GND GND GND npn13g2 nx=1
X4 GND GND GND GND npn13g2 nx=1
X5 GND GND GND GND npn13g2
+ nx=1
X6 IN IN IN IN npn13g2 nx=1 selft=1
X7 OUT VDD GND rppd l=2.5u w=4u b=0
X8 GND GND mid GND npn13g2 nx=1
.ends
