* lna_level_up
.subckt lna_level_up VDD VDDD GND A Y

* input inverter on vddd
xmip ab A VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin ab A GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* latch, wide pull-downs against long pull-ups so that 1.08 V gates win at 1.98 V
xmn1 n1 A GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
xmn2 n2 ab GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
xmp1 n1 n2 VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xmp2 n2 n1 VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u

* vddd absent: p rises and forces n1 high, so y is low
* the two stacked pmos stay below threshold while vddd is up (vdd - vddd is at most 0.66 V)
xmd1 m m VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=0.98u pd=0.98u
xmd2 p VDDD m VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=0.98u pd=0.98u
xmdn p VDDD GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.18u pd=1.18u
xmnr n2 p GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u

* output inverter
xmop Y n1 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
xmon Y n1 GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u

* wire loads
xwn1 n1 GND cparasitic c=1f
xwn2 n2 GND cparasitic c=1f
.ends
