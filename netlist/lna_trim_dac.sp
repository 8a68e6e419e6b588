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

* current cells of 2.6 um fingers at l=1u, one lsb of two fingers (1.73 units of the 3 um reference unit)
* The range is set from the untrimmed spread of the re-centred core (+25.5 % at ff_cold at code 16 of the
* previous cells, and about -18 % at ss_hot) with two codes to spare at each end.
xmcf IDAC PREF VDD VDD sg13_hv_pmos w=13u l=1u ng=5 as=2.652p ad=2.652p ps=4.64u pd=4.64u $ fixed share, 4.33 units beside the 66 in lna_bias
xmc4 d4 PREF VDD VDD sg13_hv_pmos w=83.2u l=1u ng=32 as=15.03p ad=14.14p ps=16.76u pd=10.88u $ 16 lsb
xmc3 d3 PREF VDD VDD sg13_hv_pmos w=41.6u l=1u ng=16 as=7.956p ad=7.072p ps=11.32u pd=5.44u $ 8 lsb
xmc2 d2 PREF VDD VDD sg13_hv_pmos w=20.8u l=1u ng=8 as=4.42p ad=3.536p ps=8.6u pd=2.72u $ 4 lsb
xmc1 d1 PREF VDD VDD sg13_hv_pmos w=10.4u l=1u ng=4 as=2.652p ad=1.768p ps=7.24u pd=1.36u $ 2 lsb
xmc0 d0 PREF VDD VDD sg13_hv_pmos w=5.2u l=1u ng=2 as=1.768p ad=0.884p ps=6.56u pd=0.68u $ one lsb
xmch dh PREF VDD VDD sg13_hv_pmos w=2.6u l=1u ng=1 as=0.884p ad=0.884p ps=3.28u pd=3.28u $ half lsb

* switches, width scaled with the cell current
xms4 IDAC t4b d4 VDD sg13_hv_pmos w=16u l=0.45u ng=4 as=2.72p ad=2.72p ps=21.4u pd=21.4u
xms3 IDAC t3b d3 VDD sg13_hv_pmos w=8u l=0.45u ng=2 as=1.36p ad=1.36p ps=10.7u pd=10.7u
xms2 IDAC t2b d2 VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms1 IDAC t1b d1 VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms0 IDAC t0b d0 VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsh IDAC halfb dh VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xw1 IDAC GND cparasitic c=60f
.ends
