# ==================================================================================================
# flow/boodle_ctrl.sdc: the logic's interface to TCTRL, SMP, LDRV and APB
# ==================================================================================================
# Units are ps and fF. TCTRL's delay to clk_sar is the clock's source latency, so the port delays
# are given with -source_latency_included and count from the falling ck of C3.

# ---------------------------------------------------------------- figures of the transistor blocks
set fin_ps       500.0   ;# input period at 2.0 GHz
set sar_ps       1500.0  ;# clk_sar: one step of three input cycles
set pclk_ps      10000.0 ;# APB clock, 100 MHz (specification)
# TCTRL at ss, 2.0 GHz
set sar_lat_max  39.2    ;# clk_sar rise after ck's fall, latest
set sar_lat_min  38.4    ;# and earliest
set sar_tran     19.5    ;# clk_sar rise, 10-90 %
set rst_dly_max  52.2    ;# restart's edges after their rising ck, latest
set rst_dly_min  41.7    ;# and earliest
set rst_tran     28.7    ;# restart, 10-90 %, slowest
# SMP
set early_valid  100.0   ;# after the decision edge, the row's limit
set early_hold   264.6   ;# earliest change after the falling ck of C3
set early_tran   8.0     ;# smp bench, ss, 10-90 %, slower edge
# LDRV and line loads, largest and least of tt, ss and ff
set scode_load_max 0.85
set scode_load_min 0.73
set b0_load_max    36.1
set b0_load_min    25.5
set b1_load_max    72.1
set b1_load_min    50.7
# code-path budget after clk_sar
set code_budget  150.0

# ---------------------------------------------------------------- clocks
create_clock -name clk_sar -period $sar_ps [get_ports clk_sar]
set_clock_latency -source -max $sar_lat_max [get_clocks clk_sar]
set_clock_latency -source -min $sar_lat_min [get_clocks clk_sar]
set_clock_transition $sar_tran [get_clocks clk_sar]
set_input_transition $sar_tran [get_ports clk_sar]
create_clock -name pclk -period $pclk_ps [get_ports pclk]
set_input_transition 20.0 [get_ports pclk]

# 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---------------------------------------------------------------- clk_sar inputs
# early: launched 1.5 input periods before clk_sar, held by SMP's output latch
set_input_delay -clock clk_sar -source_latency_included \
  -max [expr {$sar_ps - 1.5 * $fin_ps + $early_valid}] [get_ports early]
set_input_delay -clock clk_sar -source_latency_included \
  -min $early_hold [get_ports early]
set_input_transition $early_tran [get_ports early]
# restart: changes at the rising ck after clk_sar
set_input_delay -clock clk_sar -source_latency_included \
  -max [expr {0.5 * $fin_ps + $rst_dly_max}] [get_ports restart]
set_input_delay -clock clk_sar -source_latency_included \
  -min [expr {0.5 * $fin_ps + $rst_dly_min}] [get_ports restart]
set_input_transition $rst_tran [get_ports restart]

# ---------------------------------------------------------------- clk_sar outputs to the IP
# scode, band, track, oe
set ip_outs [get_ports {scode[*] band[*] track oe}]
set_output_delay -clock clk_sar -max [expr {$sar_ps - $code_budget}] $ip_outs
set_output_delay -clock clk_sar -min 0.0 $ip_outs
set_load -max $scode_load_max [get_ports {scode[*]}]
set_load -min $scode_load_min [get_ports {scode[*]}]
set_load -max $b0_load_max [get_ports {band[0]}]
set_load -min $b0_load_min [get_ports {band[0]}]
set_load -max $b1_load_max [get_ports {band[1]}]
set_load -min $b1_load_min [get_ports {band[1]}]
set_load 2.0 [get_ports {track oe oe_clr retune}]
# oe also falls with restart through one gate (the gate shuts at once): that path gets the same
# budget from restart's arrival; set_max_delay counts the ports' own delays (arrival from the
# input delay, required less the output delay)
set_max_delay [expr {0.5 * $fin_ps + $rst_dly_max + $code_budget + ($sar_ps - $code_budget)}] \
  -from [get_ports restart] -to [get_ports oe]

# ---------------------------------------------------------------- APB (pclk)
set apb_in [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock pclk -max [expr {0.3 * $pclk_ps}] $apb_in
set_input_delay -clock pclk -min 0.0 $apb_in
set_input_transition 20.0 $apb_in
set_output_delay -clock pclk -max [expr {0.3 * $pclk_ps}] [get_ports {prdata[*] pslverr}]
set_output_delay -clock pclk -min 0.0 [get_ports {prdata[*] pslverr}]
set_load 5.0 [get_ports {prdata[*] pslverr lock range_err}]

# ---------------------------------------------------------------- crossings and asynchronous pins
# Every path between the asynchronous clocks ends on a synchroniser. Each is bounded to one clk_sar
# period so that a Gray count or a handshake word lands whole.
set_max_delay $sar_ps -ignore_clock_latency -from [get_clocks pclk] -to [get_clocks clk_sar]
set_max_delay $sar_ps -ignore_clock_latency -from [get_clocks clk_sar] -to [get_clocks pclk]
# no hold across them
set_false_path -hold -from [get_clocks pclk] -to [get_clocks clk_sar]
set_false_path -hold -from [get_clocks clk_sar] -to [get_clocks pclk]
# presetn clears both domains at once and is released while TCTRL holds clk_sar low; retune_pin is
# a level that TCTRL synchronises: both bounded from the pin, no hold
set_input_transition 20.0 [get_ports {presetn retune_pin}]
set_max_delay $sar_ps -from [get_ports {presetn retune_pin}]
set_false_path -hold -from [get_ports {presetn retune_pin}]
# retune_pin's first synchroniser flop (the monitors' copy) is a pclk flop: the pin's arrival counts
# from pclk's edge, so that flop's input is a timed endpoint under the bound above
set_input_delay -clock pclk 0.0 [get_ports retune_pin]
# retune, lock, range_err and oe_clr are levels read through synchronisers (TCTRL, the SoC) or
# OBUF's asynchronous clear, from flops of both clocks: bounded, no hold
set_max_delay $sar_ps -to [get_ports {retune lock range_err oe_clr}]
set_false_path -hold -to [get_ports {retune lock range_err oe_clr}]
