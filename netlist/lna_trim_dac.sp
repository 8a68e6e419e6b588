* lna_trim_dac
.subckt lna_trim_dac VDD GND PREF IDAC T4 T3 T2 T1 T0 HALF

* bit inverters
xni4 t4b T4 GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpi4 t4b T4 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xni3 t3b T3 GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpi3 t3b T3 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xni2 t2b T2 GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpi2 t2b T2 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xni1 t1b T1 GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpi1 t1b T1 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xni0 t0b T0 GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpi0 t0b T0 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnih halfb HALF GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpih halfb HALF VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* current cells, unit w=3u l=1u as in the reference mirror
xmc4 d4 PREF VDD VDD sg13_hv_pmos w=96u l=1u ng=32 as=16.3p ad=16.3p ps=129u pd=129u $ 32 units
xmc3 d3 PREF VDD VDD sg13_hv_pmos w=48u l=1u ng=16 as=8.16p ad=8.16p ps=64.7u pd=64.7u $ 16 units
xmc2 d2 PREF VDD VDD sg13_hv_pmos w=24u l=1u ng=8 as=4.08p ad=4.08p ps=32.7u pd=32.7u $ 8 units
xmc1 d1 PREF VDD VDD sg13_hv_pmos w=12u l=1u ng=4 as=2.04p ad=2.04p ps=16.7u pd=16.7u $ 4 units
xmc0 d0 PREF VDD VDD sg13_hv_pmos w=6u l=1u ng=2 as=1.02p ad=1.02p ps=8.68u pd=8.68u $ 2 units, one lsb
xmch dh PREF VDD VDD sg13_hv_pmos w=3u l=1u ng=1 as=0.51p ad=0.51p ps=6.68u pd=6.68u $ half lsb

* switches, width scaled with the cell current
xms4 IDAC t4b d4 VDD sg13_hv_pmos w=16u l=0.45u ng=4 as=2.72p ad=2.72p ps=21.4u pd=21.4u
xms3 IDAC t3b d3 VDD sg13_hv_pmos w=8u l=0.45u ng=2 as=1.36p ad=1.36p ps=10.7u pd=10.7u
xms2 IDAC t2b d2 VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms1 IDAC t1b d1 VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms0 IDAC t0b d0 VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsh IDAC halfb dh VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xw1 IDAC GND cparasitic c=60f
.ends
