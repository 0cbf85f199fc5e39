# pw_corr timing constraints
# the comparator's clock, 8 MHz
create_clock -name clk -period 125.0 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {d rst_n addr[*]}]
set_load 0.01 [all_outputs]

# DOUT from CLK rising (DR7): t_dout_ns, the one number that this file and
# the comparator's row (cmp_resolve) read (design review DR20), kept in
# dout_delay.sp beside this file; ORFS and power.tcl source copies, so
# look beside SDC_FILE or PW_SDC first
proc pw_dout_ns {} {
  set dirs {}
  foreach v {SDC_FILE PW_SDC} {
    if {[info exists ::env($v)]} { lappend dirs [file dirname $::env($v)] }
  }
  lappend dirs [file dirname [file normalize [info script]]]
  foreach d $dirs {
    set f [file join $d dout_delay.sp]
    if {[file readable $f]} {
      set h [open $f r]
      set text [read $h]
      close $h
      if {[regexp {\.param\s+t_dout_ns\s*=\s*([0-9.]+)} $text -> v]} { return $v }
      error "pw_corr.sdc: no t_dout_ns in $f"
    }
  }
  error "pw_corr.sdc: dout_delay.sp not found beside SDC_FILE, PW_SDC or this file"
}
# cmpdly: 10.4, 2.27 ns
set_input_delay -clock clk -max [pw_dout_ns] [get_ports d]
set_input_delay -clock clk -min 2.0 [get_ports d]

# rst_n: released after CLK rising
set_input_delay -clock clk -max 50.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# addr: a strap, static while clk runs
set_input_delay -clock clk 0.0 [get_ports {addr[*]}]
set_false_path -from [get_ports {addr[*]}]

# host samples on CLK rising
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
