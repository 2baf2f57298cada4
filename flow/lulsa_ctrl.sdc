current_design lulsa_ctrl

# A pattern that matches no register must stop the flow, or its crossing would go untimed. An entry that is
# itself a list names one register that synthesis may keep under any of its names.
proc registers {patterns} {
  set found {}
  foreach names $patterns {
    set cells {}
    foreach pattern $names {
      lappend cells {*}[get_cells -quiet $pattern]
    }
    if {[llength $cells] == 0} {
      error "lulsa_ctrl.sdc: no register matches $names"
    }
    lappend found {*}$cells
  }
  return $found
}

# clocks
set period 16.0
create_clock -name CLK_REF2 -period $period [get_ports clk_ref2]
create_clock -name CLK_FB2 -period $period [get_ports clk_fb2]
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.10 [all_clocks]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# register bus, driven and read on CLK_REF2
set bus_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock CLK_REF2 -max 4.0 $bus_inputs
set_input_delay -clock CLK_REF2 -min 0.5 $bus_inputs
set_output_delay -clock CLK_REF2 -max 4.0 [get_ports {reg_rdata[*]}]
set_output_delay -clock CLK_REF2 -min 0.0 [get_ports {reg_rdata[*]}]

# controls and status
set ref_outputs [get_ports {en preset fll_en ss_en band[*] locked lol cal_fail}]
set_output_delay -clock CLK_REF2 -max 4.0 $ref_outputs
set_output_delay -clock CLK_REF2 -min 0.0 $ref_outputs
set_output_delay -clock CLK_FB2 -max 4.0 [get_ports lor]
set_output_delay -clock CLK_FB2 -min 0.0 [get_ports lor]

# The two clocks are unrelated, but they are not put in asynchronous clock groups: OpenSTA drops every
# set_max_delay between such groups, and the held count must reach its register before the handshake
# toggle does. Each crossing keeps a bound of half a period instead, and has no hold check.
set crossing_ns [expr {$period / 2}]

proc crossing {from to} {
  global crossing_ns
  set_max_delay $crossing_ns -ignore_clock_latency -from $from -to $to
  set_false_path -hold -from $from -to $to
}

# rst_n, asserted asynchronously and released through two flops in each domain
crossing [get_ports rst_n] [registers {ref_reset[0]* ref_reset[1]* fb_reset[0]* fb_reset[1]*}]

# Gray pair of ref_monitor into its falling-edge first stage
crossing [registers {u_ref_monitor.gray[*}] [registers {u_ref_monitor.first_stage[*}]

# lor sets the flag asynchronously, and the flag's own two flops pass it to CLK_REF2. The setting flop is
# merged into lor or kept as lor_set, depending on the synthesis.
crossing [registers {{u_ref_monitor.lor$* u_ref_monitor.lor_set$*}}] [registers {u_ref_monitor.flag$*}]

# CLK_FB2's toggle into its synchroniser on CLK_REF2
crossing [registers {u_ref_monitor.feedback_toggle$*}] [registers {u_ref_monitor.feedback_sync[0]*}]

# window request of each fb_counter into its synchroniser on each edge of CLK_FB2
crossing [registers {u_fb_counter.request$* u_check_counter.request$*}] \
  [registers {u_fb_counter.rise_sync[0]* u_fb_counter.fall_sync[0]* u_check_counter.rise_sync[0]* u_check_counter.fall_sync[0]*}]

# handshake toggle, and the count and void flag that it hands over
crossing [registers {u_fb_counter.done_toggle$* u_check_counter.done_toggle$*}] \
  [registers {u_fb_counter.done_sync[0]* u_check_counter.done_sync[0]*}]
crossing [registers {u_fb_counter.fb_sum[* u_fb_counter.fb_void$* u_check_counter.fb_sum[* u_check_counter.fb_void$*}] \
  [registers {u_fb_counter.count[* u_fb_counter.void_window$* u_check_counter.count[* u_check_counter.void_window$*}]
