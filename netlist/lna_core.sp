* lna_core
.subckt lna_core VDD GND OUTP OUTN BP BN EMP EMN VCAS VBIAS REPC REPG

* unit groups
* Local groups of repeated npn13G2 instances keep one mismatch draw per unit, which m= would not.
.subckt five c b e s
xq1 c b e s npn13G2 Nx=1
xq2 c b e s npn13G2 Nx=1
xq3 c b e s npn13G2 Nx=1
xq4 c b e s npn13G2 Nx=1
xq5 c b e s npn13G2 Nx=1
.ends
.subckt twenty c b e s
xg1 c b e s five
xg2 c b e s five
xg3 c b e s five
xg4 c b e s five
.ends
.subckt dummy s
xq1 s s s s npn13G2 Nx=1 selft=0
xq2 s s s s npn13G2 Nx=1 selft=0
xq3 s s s s npn13G2 Nx=1 selft=0
xq4 s s s s npn13G2 Nx=1 selft=0
xq5 s s s s npn13G2 Nx=1 selft=0
xq6 s s s s npn13G2 Nx=1 selft=0
xq7 s s s s npn13G2 Nx=1 selft=0
xq8 s s s s npn13G2 Nx=1 selft=0
.ends

* input units, 60 a side at 41.7 uA (bare ropt 50 ohm a side, near least nfmin)
xinp1 MIDP BP EMP GND twenty
xinp2 MIDP BP EMP GND twenty
xinp3 MIDP BP EMP GND twenty
xinn1 MIDN BN EMN GND twenty
xinn2 MIDN BN EMN GND twenty
xinn3 MIDN BN EMN GND twenty

* cascodes, n/4 = 15 a side
xcasp1 OUTP VCAS MIDP GND five
xcasp2 OUTP VCAS MIDP GND five
xcasp3 OUTP VCAS MIDP GND five
xcasn1 OUTN VCAS MIDN GND five
xcasn2 OUTN VCAS MIDN GND five
xcasn3 OUTN VCAS MIDN GND five

* replica, m = 80 units with its own cascode of 20
xrep1 REPM REPB REPE GND twenty
xrep2 REPM REPB REPE GND twenty
xrep3 REPM REPB REPE GND twenty
xrep4 REPM REPB REPE GND twenty
xrepcas REPC VCAS REPM GND twenty

* dummy ring, 64 units around the 20 x 10 array
* Self-heating is off in the tied-off dummies because at zero dissipation the model's
* thermal limiter receives NaN.
xdum1 GND dummy
xdum2 GND dummy
xdum3 GND dummy
xdum4 GND dummy
xdum5 GND dummy
xdum6 GND dummy
xdum7 GND dummy
xdum8 GND dummy

* rer = n/m of le's dc resistance (1.56 ohm) and of a side's emitter wiring, less the replica's own drawn wiring
* up to repg (0.245 ohm), so 1.044 ohm in six rppd strips of the shortest length
* The strips' heads drift against their body over temperature, which holds rer within -5% and +6% of tt at
* ff_cold and ss_hot, where silicided poly moved by -30% and +32%. The 4.7 mA of the high mode is 0.025 mA/um.
xrer1 REPE REPG GND rppd w=31.91u l=0.5u b=0
xrer2 REPE REPG GND rppd w=31.91u l=0.5u b=0
xrer3 REPE REPG GND rppd w=31.91u l=0.5u b=0
xrer4 REPE REPG GND rppd w=31.91u l=0.5u b=0
xrer5 REPE REPG GND rppd w=31.91u l=0.5u b=0
xrer6 REPE REPG GND rppd w=31.91u l=0.5u b=0

* rb = 4 ru a side
xrbp1 VBIAS rbp1 GND rppd w=0.5u l=3.5u b=0
xrbp2 rbp1 rbp2 GND rppd w=0.5u l=3.5u b=0
xrbp3 rbp2 rbp3 GND rppd w=0.5u l=3.5u b=0
xrbp4 rbp3 BP GND rppd w=0.5u l=3.5u b=0
xrbn1 VBIAS rbn1 GND rppd w=0.5u l=3.5u b=0
xrbn2 rbn1 rbn2 GND rppd w=0.5u l=3.5u b=0
xrbn3 rbn2 rbn3 GND rppd w=0.5u l=3.5u b=0
xrbn4 rbn3 BN GND rppd w=0.5u l=3.5u b=0

* rbr = 3 ru, rb times 60/80
xrbr1 VBIAS rbr1 GND rppd w=0.5u l=3.5u b=0
xrbr2 rbr1 rbr2 GND rppd w=0.5u l=3.5u b=0
xrbr3 rbr2 REPB GND rppd w=0.5u l=3.5u b=0

* no cex: with the drawn base lines' own capacitance, none gave the least noise figure at ss_hot of none, 75 fF
* and 150 fF, each with lb and rt re-centred; the port lands on a pad where its plate was

* tank, ct split in two for a later switched bank
xctp1 OUTP VDD cap_cmim w=15.5u l=15.5u
xctp2 OUTP VDD cap_cmim w=15.5u l=15.5u
xctn1 OUTN VDD cap_cmim w=15.5u l=15.5u
xctn2 OUTN VDD cap_cmim w=15.5u l=15.5u

* tank load, 230 ohm holds the gain near 19 dB at tt with the drawn input's lower capacitance, and the loaded q
* stays low enough that the least in-band gain is within about 1 dB of the gain at 5.2 ghz at every corner
xrtp OUTP VDD GND rppd w=4u l=3.29u b=0
xrtn OUTN VDD GND rppd w=4u l=3.29u b=0

* cascode base decoupling
xcvc VCAS GND cap_cmim w=36u l=36u

.ends
