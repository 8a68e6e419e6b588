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

* replica mirror, 200:3 fingers of w=46u l=3u
* Each finger is its own instance, because the kit draws one length error per instance, and on one
* instance of 200 fingers that draw alone would give 0.1 % of offset.
.subckt mirror_finger d g s
xm d g s s sg13_hv_pmos w=46u l=3u ng=1 as=7.82p ad=7.82p ps=0.68u pd=0.68u
.ends
.subckt mirror_ten d g s
xf1 d g s mirror_finger
xf2 d g s mirror_finger
xf3 d g s mirror_finger
xf4 d g s mirror_finger
xf5 d g s mirror_finger
xf6 d g s mirror_finger
xf7 d g s mirror_finger
xf8 d g s mirror_finger
xf9 d g s mirror_finger
xf10 d g s mirror_finger
.ends
xmp1a pdrain_in pgate VDD mirror_ten
xmp1b pdrain_in pgate VDD mirror_ten
xmp1c pdrain_in pgate VDD mirror_ten
xmp1d pdrain_in pgate VDD mirror_ten
xmp1e pdrain_in pgate VDD mirror_ten
xmp1f pdrain_in pgate VDD mirror_ten
xmp1g pdrain_in pgate VDD mirror_ten
xmp1h pdrain_in pgate VDD mirror_ten
xmp1i pdrain_in pgate VDD mirror_ten
xmp1j pdrain_in pgate VDD mirror_ten
xmp1k pdrain_in pgate VDD mirror_ten
xmp1l pdrain_in pgate VDD mirror_ten
xmp1m pdrain_in pgate VDD mirror_ten
xmp1n pdrain_in pgate VDD mirror_ten
xmp1o pdrain_in pgate VDD mirror_ten
xmp1p pdrain_in pgate VDD mirror_ten
xmp1q pdrain_in pgate VDD mirror_ten
xmp1r pdrain_in pgate VDD mirror_ten
xmp1s pdrain_in pgate VDD mirror_ten
xmp1t pdrain_in pgate VDD mirror_ten
xmp2a pdrain_out pgate VDD mirror_finger $ 3 x 138 um2 for 0.15 % offset sigma at gm/id 6.7
xmp2b pdrain_out pgate VDD mirror_finger
xmp2c pdrain_out pgate VDD mirror_finger
xmpc1 REPC pcas pdrain_in VDD sg13_hv_pmos w=2600u l=0.5u ng=200 as=446.4p ad=442p ps=94.68u pd=68u $ same density as xmpc2, so both mains see one vsd
xmpc2 sense pcas pdrain_out VDD sg13_hv_pmos w=39u l=0.5u ng=3 as=8.84p ad=8.84p ps=14.36u pd=14.36u

* level shift of the replica mirror input
* The gate sits 50 uA times rshift below REPC so that the replica cascode keeps its vce at 1.62 V and -40 C.
* The cap carries the fast steps around the resistor, because the gate holds about 90 pF.
xmshsw REPC SLEEP shift_top VDD sg13_hv_pmos w=400u l=0.45u ng=20 as=71.4p ad=68p ps=47.48u pd=6.8u $ wide, so that its resistance stays a few percent of rshift at ss_cold
xrshift shift_top pgate GND rppd w=1u l=16u b=0
xcshift REPC pgate cap_cmim w=80u l=80u
xmshsrc REPC pbias VDD VDD sg13_hv_pmos w=30u l=2u ng=2 as=6.12p ad=5.1p ps=30.68u pd=0.68u $ returns the shift current, so the mirror input carries the replica alone
xmshsnk pgate IREF GND GND sg13_hv_nmos w=40u l=4u ng=2 as=8.16p ad=6.8p ps=40.68u pd=0.68u

* In sleep the mirror gate is held low, so that the mirror is ready before the replica draws current
* at wake-up. The diode then lifts the gate to a threshold below REPC, and the pmos catch pulls it down
* whenever REPC falls more than a threshold below it. Both are off once the shift current flows.
xmpresw REPC SLEEP pre_top VDD sg13_hv_pmos w=40u l=0.45u ng=4 as=6.8p ad=6.8p ps=20.72u pd=20.72u
xmpre pre_top pgate pgate VDD sg13_hv_pmos w=200u l=0.45u ng=10 as=37.4p ad=34p ps=47.48u pd=6.8u
xmcatch GND REPC pgate VDD sg13_hv_pmos w=1000u l=0.45u ng=20 as=178.5p ad=170p ps=107.1u pd=6.8u

* cascode biases, each main device about 0.1 V above its saturation voltage
xmbp pcas IREF GND GND sg13_hv_nmos w=40u l=4u ng=2 as=8.16p ad=6.8p ps=40.68u pd=0.68u $ 50 uA, three pmos cascode fingers, to slew the cascode gates at wake-up
xmbhdr pcas_head SLEEP VDD VDD sg13_hv_pmos w=40u l=0.45u ng=4 as=6.8p ad=6.8p ps=20.72u pd=20.72u
xrbp pcas_head pcas_top GND rppd w=1u l=30u b=0
xmpcb pcas_top pcas pcas VDD sg13_hv_pmos w=39u l=0.5u ng=3 as=8.84p ad=8.84p ps=14.36u pd=14.36u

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
xmthdr trip_top GND VDD VDD sg13_hv_pmos w=16u l=0.45u ng=1 as=5.44p ad=5.44p ps=16.68u pd=16.68u
xmtp trip trip trip_top VDD sg13_hv_pmos w=12u l=1u ng=2 as=2.04p ad=4.08p ps=4.68u pd=12.68u
xmtn trip trip trip_foot GND sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=5.36u pd=0.68u
xmtfoot trip_foot sleepb GND GND sg13_hv_nmos w=8u l=0.45u ng=2 as=1.36p ad=1.36p ps=5.36u pd=5.36u

* reset and park: the node is held at the trip point while CRST is high
xmrn sense CRST trip GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xmrp sense crstb trip VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u

* output inverter
xmi2p CMP stage VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
xmi2n CMP stage GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u

* sleep: IREF to ground, REPC, the node and the trip point at VDD
* The pmos cascode gate is held low instead, so that the cascodes conduct as soon as the mirror wakes.
xmnoff IREF SLEEP GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
xmrepc REPC sleepb VDD VDD sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.7p ps=11.36u pd=0.68u
xmgoffp pgate SLEEP GND GND sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
xmcoff pcas SLEEP GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xmboff pbias sleepb VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xmsoff sense sleepb VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
xmtoff trip sleepb VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u

* wire loads
xwrepc REPC GND cparasitic c=60f
xwgate pgate GND cparasitic c=60f
xwsense sense GND cparasitic c=5f
xwstage stage GND cparasitic c=2f
xwtrip trip GND cparasitic c=3f
xwref IREF GND cparasitic c=20f
.ends
