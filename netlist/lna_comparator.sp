* lna_comparator
.subckt lna_comparator VDD GND REPC IREF SLEEP CRST CMP

* control inverters
xmslp sleepb SLEEP VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xmsln sleepb SLEEP GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xmrsp crstb CRST VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xmrsn crstb CRST GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u

* reference mirror, 1:1 at 50 uA, wide swing with IREF on the main gates
xmn1 ndrain_in IREF GND GND sg13_hv_nmos w=140u l=14u ng=10 as=28.56p ad=23.8p ps=32.08u pd=3.4u $ 1960 um2 each for 0.14 % offset sigma at gm/id 6
xmn2 ndrain_out IREF GND GND sg13_hv_nmos w=140u l=14u ng=10 as=28.56p ad=23.8p ps=32.08u pd=3.4u
xmnc1 IREF ncas ndrain_in GND sg13_hv_nmos w=32u l=1u ng=2 as=10.88p ad=5.44p ps=33.36u pd=0.68u $ gm/id about 10, little headroom
xmnc2 sense ncas ndrain_out GND sg13_hv_nmos w=32u l=1u ng=2 as=10.88p ad=5.44p ps=33.36u pd=0.68u

* A low swing of the node would push xmn2 into triode, and the channel charge it then draws from IREF
* takes longer than the reset phase to return. The clamp holds the node near the saturation edge of xmnc2.
xmclamp VDD ncas sense GND sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u

* replica mirror, 200:3 fingers of 46 um at l=3u
xmp1 pdrain_in pgate VDD VDD sg13_hv_pmos w=9200u l=3u ng=200 as=1580p ad=1564p ps=160.7u pd=68u $ 3.333 mA of the replica
xmp2 pdrain_out pgate VDD VDD sg13_hv_pmos w=138u l=3u ng=3 as=31.28p ad=31.28p ps=47.36u pd=47.36u $ 414 um2 for 0.15 % offset sigma at gm/id 6.7
xmpc1 REPC pcas pdrain_in VDD sg13_hv_pmos w=2600u l=0.5u ng=200 as=446.4p ad=442p ps=94.68u pd=68u $ same density as xmpc2, so both mains see one vsd
xmpc2 sense pcas pdrain_out VDD sg13_hv_pmos w=39u l=0.5u ng=3 as=8.84p ad=8.84p ps=14.36u pd=14.36u

* level shift of the replica mirror input
* The gate sits 50 uA times rshift below REPC so that the replica cascode keeps its vce at 1.62 V and -40 C.
* The cap carries the fast steps around the resistor, because the gate holds about 90 pF.
xrshift REPC pgate GND rppd w=1u l=17u b=0
xcshift REPC pgate cap_cmim w=80u l=80u
xmshsrc REPC pbias VDD VDD sg13_hv_pmos w=30u l=2u ng=2 as=6.12p ad=5.1p ps=30.68u pd=0.68u $ returns the shift current, so the mirror input carries the replica alone
xmshsnk pgate IREF GND GND sg13_hv_nmos w=40u l=4u ng=2 as=8.16p ad=6.8p ps=40.68u pd=0.68u

* cascode biases, each main device about 0.1 V above its saturation voltage
xmbp pcas IREF GND GND sg13_hv_nmos w=13.3u l=4u ng=1 as=4.522p ad=4.522p ps=13.98u pd=13.98u $ 16.7 uA, one pmos cascode finger
xrbp VDD pcas_top GND rppd w=1u l=90u b=0
xmpcb pcas_top pcas pcas VDD sg13_hv_pmos w=13u l=0.5u ng=1 as=4.42p ad=4.42p ps=13.68u pd=13.68u

xmbn pbias IREF GND GND sg13_hv_nmos w=13.3u l=4u ng=1 as=4.522p ad=4.522p ps=13.98u pd=13.98u
xmpb pbias pbias VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=10.68u pd=10.68u
xmpn ncas pbias VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=10.68u pd=10.68u
xmncb ncas ncas ncas_foot GND sg13_hv_nmos w=10.7u l=1u ng=1 as=3.638p ad=3.638p ps=11.38u pd=11.38u $ density of the nmos cascodes
xrbn ncas_foot GND GND rppd w=1u l=105u b=0

* push-pull gain stage, disabled and pulled low while CRST parks the node
xmhdr stage_top CRST VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
xmg1p stage sense stage_top VDD sg13_hv_pmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=2.18u pd=2.18u
xmg1n stage sense GND GND sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xmgoff stage CRST GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u

* trip point: the gain stage eight times over, input and output joined
xmthdr trip_top SLEEP VDD VDD sg13_hv_pmos w=16u l=0.45u ng=1 as=5.44p ad=5.44p ps=16.68u pd=16.68u
xmtp trip trip trip_top VDD sg13_hv_pmos w=12u l=1u ng=2 as=2.04p ad=4.08p ps=4.68u pd=12.68u
xmtn trip trip GND GND sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=5.36u pd=0.68u

* reset and park: the node is held at the trip point while CRST is high
xmrn sense CRST trip GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xmrp sense crstb trip VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u

* output inverter
xmi2p CMP stage VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
xmi2n CMP stage GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u

* sleep: IREF to ground, REPC and the pmos gates at VDD, node low
xmnoff IREF SLEEP GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
xmrepc REPC sleepb VDD VDD sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.7p ps=11.36u pd=0.68u
xmgoffp pgate sleepb VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
xmcoff pcas sleepb VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xmboff pbias sleepb VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xmsoff sense SLEEP GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u

* wire loads
xwrepc REPC GND cparasitic c=60f
xwgate pgate GND cparasitic c=60f
xwsense sense GND cparasitic c=5f
xwstage stage GND cparasitic c=2f
xwtrip trip GND cparasitic c=3f
xwref IREF GND cparasitic c=20f
.ends
