* lna_bias
.subckt lna_bias VDD GND VBIAS PREF SEL1 SEL0 SLEEP IDAC

* mode decode
xm1 sel1b SEL1 GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 sel1b SEL1 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm3 sel0b SEL0 GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 sel0b SEL0 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sleep = nor(sel1, sel0)
xm5 sleep_int SEL1 GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm6 sleep_int SEL0 GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm7 sleep_int SEL1 n7 VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm8 n7 SEL0 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm9 active sleep_int GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm10 active sleep_int VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm11 SLEEP active GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm12 SLEEP active VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* low = nor(sel1, sel0b)
xm13 low SEL1 GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm14 low sel0b GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm15 low SEL1 n15 VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm16 n15 sel0b VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* nominal = nor(sel1b, sel0)
xm17 nominal sel1b GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm18 nominal SEL0 GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm19 nominal sel1b n19 VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm20 n19 SEL0 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* high = nor(sel1b, sel0b)
xm21 high sel1b GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm22 high sel0b GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm23 high sel1b n23 VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm24 n23 sel0b VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pmos mirror, unit w=3u l=1u (4.3 uA at tt, ic about 14 in hv_mos_gmid.csv)
xmp0 PREF PREF VDD VDD sg13_hv_pmos w=36u l=1u ng=12 as=6.12p ad=6.12p ps=48.7u pd=48.7u $ 12 units, feedback branch
xmp1 c1 PREF VDD VDD sg13_hv_pmos w=9u l=1u ng=3 as=1.53p ad=1.53p ps=12.7u pd=12.7u $ 3 units into q1
xmp2 vr PREF VDD VDD sg13_hv_pmos w=9u l=1u ng=3 as=1.53p ad=1.53p ps=12.7u pd=12.7u $ 3 units into the mode resistor
xmpf IDAC PREF VDD VDD sg13_hv_pmos w=198u l=1u ng=66 as=33.7p ad=33.7p ps=265u pd=265u $ 66 units, fixed share of the diode current

* vbe reference and feedback
xq1 c1 vr GND GND npn13G2 Nx=1 selft=0 $ at about 15 uW its self-heating moves VBE by 0.1 mV, and its thermal limiter met NaN at the ss_hot operating point
xmn1 PREF c1 GND GND sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ strong inversion keeps its gm low
xrz c1 c1z GND rppd w=0.5u l=3u b=0 $ zero near the crossover
xcc c1z GND cap_cmim w=82u l=82u $ dominant pole of the loop

* mode resistors, rref segment w=1u l=20u
xrn1 vr rn1 GND rppd w=1u l=20u b=0
xrn2 rn1 rn2 GND rppd w=1u l=20u b=0
xrn3 rn2 rn3 GND rppd w=1u l=20u b=0
xrn4 rn3 rn4 GND rppd w=1u l=20u b=0
xrn5 rn4 rn5 GND rppd w=1u l=20u b=0
xrn6 rn5 rn6 GND rppd w=1u l=20u b=0
xrn7 rn6 rn7 GND rppd w=1u l=20u b=0
xrn8 rn7 rn8 GND rppd w=1u l=20u b=0
xrn9 rn8 rn9 GND rppd w=1u l=20u b=0
xrn10 rn9 rn10 GND rppd w=1u l=20u b=0
xrn11 rn10 rnom GND rppd w=1u l=5u b=0
xmsn rnom nominal GND GND sg13_hv_nmos w=10u l=0.5u ng=2 as=1.7p ad=1.7p ps=13.4u pd=13.4u

xrl1 vr rl1 GND rppd w=1u l=20u b=0
xrl2 rl1 rl2 GND rppd w=1u l=20u b=0
xrl3 rl2 rl3 GND rppd w=1u l=20u b=0
xrl4 rl3 rl4 GND rppd w=1u l=20u b=0
xrl5 rl4 rl5 GND rppd w=1u l=20u b=0
xrl6 rl5 rl6 GND rppd w=1u l=20u b=0
xrl7 rl6 rl7 GND rppd w=1u l=20u b=0
xrl8 rl7 rl8 GND rppd w=1u l=20u b=0
xrl9 rl8 rl9 GND rppd w=1u l=20u b=0
xrl10 rl9 rl10 GND rppd w=1u l=20u b=0
xrl11 rl10 rl11 GND rppd w=1u l=20u b=0
xrl12 rl11 rl12 GND rppd w=1u l=20u b=0
xrl13 rl12 rl13 GND rppd w=1u l=20u b=0
xrl14 rl13 rl14 GND rppd w=1u l=20u b=0
xrl15 rl14 rl15 GND rppd w=1u l=20u b=0
xrl16 rl15 rl16 GND rppd w=1u l=20u b=0
xrl17 rl16 rl17 GND rppd w=1u l=20u b=0
xrl18 rl17 rlow GND rppd w=1u l=8u b=0
xmsl rlow low GND GND sg13_hv_nmos w=10u l=0.5u ng=2 as=1.7p ad=1.7p ps=13.4u pd=13.4u

xrh1 vr rh1 GND rppd w=1u l=20u b=0
xrh2 rh1 rh2 GND rppd w=1u l=20u b=0
xrh3 rh2 rh3 GND rppd w=1u l=20u b=0
xrh4 rh3 rh4 GND rppd w=1u l=20u b=0
xrh5 rh4 rh5 GND rppd w=1u l=20u b=0
xrh6 rh5 rh6 GND rppd w=1u l=20u b=0
xrh7 rh6 rh7 GND rppd w=1u l=20u b=0
xrh8 rh7 rhigh GND rppd w=1u l=6u b=0
xmsh rhigh high GND GND sg13_hv_nmos w=10u l=0.5u ng=2 as=1.7p ad=1.7p ps=13.4u pd=13.4u

* start-up
* q2 senses vr as q1 does, so the kick stops within about 50 mV of the final VBE in every mode, corner and supply,
* and once the loop runs the sense holds run at VDD against the sink with several times its current
xq2 q2c vr GND GND npn13G2 Nx=1 selft=0 $ q1's size and current; no self-heating, since it dissipates nothing in sleep
xmq2 snd active q2c GND sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ holds q2's VCE near VDD less a VGS, and cuts it off in sleep
xmclq q2c sleep_int GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ q2's collector to ground in sleep, where it sat at VDD (1.77 V of VCE at 1.98 V)
xmpd snd snd VDD VDD sg13_hv_pmos w=9u l=1u ng=3 as=1.53p ad=1.53p ps=12.7u pd=12.7u $ 3 units like xmp1, for the same current, keeps q2's VCE above 0.5 V at 1.62 V
xmps run snd VDD VDD sg13_hv_pmos w=18u l=1u ng=6 as=3.06p ad=3.06p ps=25.4u pd=25.4u $ twice q2's current, 3 times the sink at ff_cold and 1.98 V in the low mode
xmpk run active GND GND sg13_hv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak sink that opens the kick within 20 ns of wake-up
xmpu c1z run VDD VDD sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ into cc directly, because into c1 its step across rz at turn-off set off a relaxation in the low mode
xmpr run active VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sleep cut
xmcut PREF active VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmclc c1 SLEEP GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmclr vr sleep_int GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmclb VBIAS sleep_int GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* diode mirror, n_d = 10 units at the core's 41.7 uA, rbd = rb 60/10 = 24 ru
xrf IDAC VBIAS GND rppd w=4u l=0.5u b=0
xqd1 VBIAS bd ed GND npn13G2 Nx=1
xqd2 VBIAS bd ed GND npn13G2 Nx=1
xqd3 VBIAS bd ed GND npn13G2 Nx=1
xqd4 VBIAS bd ed GND npn13G2 Nx=1
xqd5 VBIAS bd ed GND npn13G2 Nx=1
xqd6 VBIAS bd ed GND npn13G2 Nx=1
xqd7 VBIAS bd ed GND npn13G2 Nx=1
xqd8 VBIAS bd ed GND npn13G2 Nx=1
xqd9 VBIAS bd ed GND npn13G2 Nx=1
xqd10 VBIAS bd ed GND npn13G2 Nx=1
* red = rer 80/10, one strip of rer's length at an eighth of rer's total width, so that the diode drops what a
* core unit drops in le and follows rer over the corners
xred ed GND GND rppd w=23.93u l=0.5u b=0
xrbd1 VBIAS rbd1 GND rppd w=0.5u l=3.5u b=0
xrbd2 rbd1 rbd2 GND rppd w=0.5u l=3.5u b=0
xrbd3 rbd2 rbd3 GND rppd w=0.5u l=3.5u b=0
xrbd4 rbd3 rbd4 GND rppd w=0.5u l=3.5u b=0
xrbd5 rbd4 rbd5 GND rppd w=0.5u l=3.5u b=0
xrbd6 rbd5 rbd6 GND rppd w=0.5u l=3.5u b=0
xrbd7 rbd6 rbd7 GND rppd w=0.5u l=3.5u b=0
xrbd8 rbd7 rbd8 GND rppd w=0.5u l=3.5u b=0
xrbd9 rbd8 rbd9 GND rppd w=0.5u l=3.5u b=0
xrbd10 rbd9 rbd10 GND rppd w=0.5u l=3.5u b=0
xrbd11 rbd10 rbd11 GND rppd w=0.5u l=3.5u b=0
xrbd12 rbd11 rbd12 GND rppd w=0.5u l=3.5u b=0
xrbd13 rbd12 rbd13 GND rppd w=0.5u l=3.5u b=0
xrbd14 rbd13 rbd14 GND rppd w=0.5u l=3.5u b=0
xrbd15 rbd14 rbd15 GND rppd w=0.5u l=3.5u b=0
xrbd16 rbd15 rbd16 GND rppd w=0.5u l=3.5u b=0
xrbd17 rbd16 rbd17 GND rppd w=0.5u l=3.5u b=0
xrbd18 rbd17 rbd18 GND rppd w=0.5u l=3.5u b=0
xrbd19 rbd18 rbd19 GND rppd w=0.5u l=3.5u b=0
xrbd20 rbd19 rbd20 GND rppd w=0.5u l=3.5u b=0
xrbd21 rbd20 rbd21 GND rppd w=0.5u l=3.5u b=0
xrbd22 rbd21 rbd22 GND rppd w=0.5u l=3.5u b=0
xrbd23 rbd22 rbd23 GND rppd w=0.5u l=3.5u b=0
xrbd24 rbd23 bd GND rppd w=0.5u l=3.5u b=0
xcb VBIAS GND cap_cmim w=80u l=80u

* wire loads
xw1 VBIAS GND cparasitic c=100f
xw2 PREF GND cparasitic c=80f
.ends
