* lna_core, a small extraction with one capacitor of each kind
.subckt lna_core VDD GND OUTP OUTN BP BN EMP EMN VCAS VBIAS REPC REPG
X1 midp_middle_p_w bp_base_p_w EMP GND npn13g2 nx=1
X2 midn_middle_n_w bn_base_n_w EMN GND npn13g2 nx=1
Cw0 BP GND 80e-15
Cw1 GND BN 84e-15
Cw2 BP midn 57e-15
Cw3 BN midp 61e-15
Cw4 BP EMP 43e-15
Cw5 BN EMN 47e-15
Cw6 BP EMN 1.6e-15
Cw7 BP repm 24e-15
Cw8 BN repb 13e-15
Cw9 EMP GND 59e-15
Cw10 EMN GND 66e-15
Cw11 midp GND 54e-15
Cw12 midn_middle_n_w GND 5e-15
Cw13 BP midp 13e-15
Cw14 OUTP GND 30e-15
Cw15 EMP repe 64e-15
Rw_base_p BP bp_base_p_w 1.2
Rw_base_n BN bn_base_n_w 1.1
Rw_middle_p midp midp_middle_p_w 2.0
Rw_middle_n midn midn_middle_n_w 2.0
.ends lna_core
Cload OUTP 0 1e-12
