* lna_cascode_bias
.subckt lna_cascode_bias VDD GND VCAS SLEEP

xmi active SLEEP GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpi active SLEEP VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* active divider, about 0.895 vdd unloaded
xmtop top SLEEP VDD VDD sg13_hv_pmos w=40u l=0.45u ng=8 as=6.8p ad=6.8p ps=53.4u pd=53.4u
xrt1 top VCAS GND rppd w=2u l=12.5u b=0
xrb1 VCAS rb1 GND rppd w=2u l=24u b=0
xrb2 rb1 rb2 GND rppd w=2u l=24u b=0
xrb3 rb2 rb3 GND rppd w=2u l=24u b=0
xrb4 rb3 rb4 GND rppd w=2u l=24u b=0
xrb5 rb4 rb5 GND rppd w=2u l=24u b=0
xmbot rb5 active GND GND sg13_hv_nmos w=10u l=0.45u ng=2 as=1.7p ad=1.7p ps=13.4u pd=13.4u

* sleep path, rhigh at about 0.25 uA, left on in every mode
xrs1 VDD rs1 GND rhigh w=0.5u l=400u b=0
xrs2 rs1 rs2 GND rhigh w=0.5u l=400u b=0
xrs3 rs2 VCAS GND rhigh w=0.5u l=400u b=0
xrs4 VCAS rs4 GND rhigh w=0.5u l=400u b=0
xrs5 rs4 rs5 GND rhigh w=0.5u l=400u b=0
xrs6 rs5 rs6 GND rhigh w=0.5u l=400u b=0
xrs7 rs6 GND GND rhigh w=0.5u l=400u b=0

xcv VCAS GND cap_cmim w=80u l=80u
xw1 VCAS GND cparasitic c=100f
.ends
