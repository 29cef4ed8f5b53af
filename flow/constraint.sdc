# Logic constraints at its fastest clock, in ps and fF.
current_design haktap_logic

set clk_period 6666                                                 ;# 150 MHz: ckin/32 at 4.8 GHz
create_clock -name clk -period $clk_period [get_ports clk]
set_driving_cell -lib_cell INVxp67_ASAP7_75t_R -pin Y [get_ports clk] ;# div16's output inverter, 2 + 2 fins

set host [get_ports {addr[*] wdata[*] we}]
set async [get_ports {rst_n stby early late vc_lo vc_hi clamp_lo clamp_hi}]
set_driving_cell -lib_cell INVx1_ASAP7_75t_R -pin Y [concat $host $async] ;# an x1 flip-flop's output

# register port: host flip-flops on clk_logic
set_input_delay -max 2000 -clock clk $host                          ;# 30 %: host clock-to-output, wire
set_input_delay -min 0 -clock clk $host                             ;# host flip-flop beside the pin

# samplers, comparators, stby, rst_n: two-flop synchronisers
set_input_delay -max 2000 -clock clk $async                         ;# wire to the first stage
set_input_delay -min 0 -clock clk $async
set_false_path -hold -from $async                                   ;# asynchronous: no hold relation

# outputs: host read bus and status, codes and levels to the analog blocks
set_output_delay -max 2000 -clock clk [all_outputs]                 ;# 30 %: wire, receiver's setup
set_output_delay -min 0 -clock clk [all_outputs]                    ;# receiver's hold
set_load 20 [get_ports {band[*]}]                                   ;# b2: 14 fins in 13 cells, 0.1 fF a fin
set_load 6 [get_ports awake]                                        ;# div2, bias, hold switch, detector
set_load 3 [get_ports {vcrst pfd_en}]                               ;# one gate and its wire
set_load 2 [get_ports {rdata[*] sleep asleep locked lost cal_fail drift searching}] ;# host bus pins
