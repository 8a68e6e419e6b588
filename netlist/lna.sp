* lna

.subckt lna VDD VDDD GND INP INN OUTP OUTN IREF EN CLK MODE1 MODE0 DONE
xana VDD VDDD GND INP INN OUTP OUTN IREF T4 T3 T2 T1 T0 HALF SEL1 SEL0 CRST CMP lna_analog

* pin buffers, so that the bridges sense a driven cell
xbufen en_b EN VDDD GND sg13g2_buf_1
xbufclk clk_b CLK VDDD GND sg13g2_buf_1
xbufmode1 mode1_b MODE1 VDDD GND sg13g2_buf_1
xbufmode0 mode0_b MODE0 VDDD GND sg13g2_buf_1

* trim logic in Icarus, compiled by make rtl to build/rtl/lna_trim; ngspice reads it under the name lna_trim from
* the folder it runs in, because it lowers the case of sim_args and reads no environment variable there
asense [en_b clk_b mode1_b mode0_b CMP] [en_d clk_d mode1_d mode0_d cmp_d] lna_sense
.model lna_sense adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
atrim [en_d clk_d mode1_d mode0_d cmp_d] [t4_d t3_d t2_d t1_d t0_d half_d sel1_d sel0_d crst_d done_d] lna_trim_logic
.model lna_trim_logic d_cosim simulation="ivlng" sim_args=["lna_trim"]
adrive [t4_d t3_d t2_d t1_d t0_d half_d sel1_d sel0_d crst_d done_d] [t4_a t3_a t2_a t1_a t0_a half_a sel1_a sel0_a crst_a done_a] lna_drive
.model lna_drive dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

* each bridge drives a kit buffer, so that transistors drive the level shifters
xbuf4 T4 t4_a VDDD GND sg13g2_buf_1
xbuf3 T3 t3_a VDDD GND sg13g2_buf_1
xbuf2 T2 t2_a VDDD GND sg13g2_buf_1
xbuf1 T1 t1_a VDDD GND sg13g2_buf_1
xbuf0 T0 t0_a VDDD GND sg13g2_buf_1
xbufhalf HALF half_a VDDD GND sg13g2_buf_1
xbufsel1 SEL1 sel1_a VDDD GND sg13g2_buf_1
xbufsel0 SEL0 sel0_a VDDD GND sg13g2_buf_1
xbufcrst CRST crst_a VDDD GND sg13g2_buf_1
xbufdone DONE done_a VDDD GND sg13g2_buf_1
.ends
