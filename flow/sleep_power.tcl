set results results/ihp-sg13g2/lna_trim/base

read_liberty $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# the power report leaves out the CLK net itself, which the pin buffer drives
set clock_net_farads [[get_nets CLK] capacitance [sta::cmd_scene] max]
set file [open clock_net.txt w]
puts $file "clock_net_farads = $clock_net_farads"
close $file

# each state's activity from its own dump
read_vcd -scope sleep_activity/dut mode_sleep.vcd
report_power -digits 4 -format json > power_mode_sleep.json

# CLK is stopped with EN low, but the clock's own activity would stand on its nets, and read_vcd
# needs a clock, so a clock of one second stands in
delete_clock [all_clocks]
create_clock -name stopped -period 1e9 [get_ports CLK]
read_vcd -scope sleep_activity/dut en_low.vcd
report_power -digits 4 -format json > power_en_low.json
