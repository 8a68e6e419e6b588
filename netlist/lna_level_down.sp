* lna_level_down
.subckt lna_level_down VDDD GND A Y

* thick oxide first stage, because a sees vdd
xm1p nb A VDDD VDDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
xm1n nb A GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u

* second stage restores the polarity
xm2p Y nb VDDD VDDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=2.68u pd=2.68u
xm2n Y nb GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u

xwnb nb GND cparasitic c=1f
.ends
