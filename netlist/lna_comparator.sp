* lna_comparator
.subckt lna_comparator VDD GND REPC IREF SLEEP CRST CMP

* control inverters
xmslp sleepb SLEEP VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xmsln sleepb SLEEP GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xmrsp crstb CRST VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xmrsn crstb CRST GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u

* reference mirror, units of w=8u l=6u at 12.5 uA
xmin IREF IREF fin GND sg13_hv_nmos w=32u l=6u ng=4 as=8.48p ad=6.08p ps=18.12u pd=1.52u
xmout d IREF fout GND sg13_hv_nmos w=32u l=6u ng=4 as=8.48p ad=6.08p ps=18.12u pd=1.52u
xmshift gate IREF fsh GND sg13_hv_nmos w=16u l=6u ng=2 as=5.44p ad=3.04p ps=17.36u pd=0.76u

* sleep footers, scaled with their currents so that the drops match
xmfin fin sleepb GND GND sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=11.36u pd=1.52u
xmfout fout sleepb GND GND sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=11.36u pd=1.52u
xmfsh fsh sleepb GND GND sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=10.68u pd=0.76u
xmnoff IREF SLEEP GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u

* replica current into repc, copied at 1:67 into d
* l=1u keeps the gate capacitance small, because only 25 uA slews the gate when the replica wakes
xmp1 REPC gate VDD VDD sg13_hv_pmos w=670u l=1u ng=134 as=128.8p ad=127.3p ps=81.52u pd=50.92u
xmp3 d gate VDD VDD sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=11.36u pd=0.76u

* gate held one nmos vgs below repc, so repc sits above vdd - vsg
xmlev REPC REPC gate GND sg13_hv_nmos w=40u l=0.5u ng=2 as=13.6p ad=7.6p ps=41.36u pd=0.76u
xcsh REPC gate cap_cmim w=60u l=60u

* sleep holds repc and the mirror gate at vdd
xmrepc REPC sleepb VDD VDD sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=10.68u pd=0.76u
xmgoff gate sleepb VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u

* reset d to repc, so that the mirror halves see the same vsd at the trip point
xmrdp d crstb REPC VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
xmrdn d CRST REPC GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xcc x d cap_cmim w=8u l=8u

* auto-zeroed inverter
xmhdr vinv SLEEP VDD VDD sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=8.68u pd=0.76u
xmi1p o1 x vinv VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
xmi1n o1 x GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
xmazp x crstb o1 VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xmazn x CRST o1 GND sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xmxoff x SLEEP GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xmooff o1 SLEEP GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u

* output inverter
xmi2p CMP o1 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
xmi2n CMP o1 GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u

* wire loads
xwrepc REPC GND cparasitic c=40f
xwgate gate GND cparasitic c=30f
xwd d GND cparasitic c=8f
xwx x GND cparasitic c=2f
xwo1 o1 GND cparasitic c=2f
xwref IREF GND cparasitic c=5f
.ends
