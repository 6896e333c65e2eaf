# Paths of one net for dacrel.outputs.sta; file names and values come from DACREL_* environment variables.

read_liberty $env(DACREL_LIBERTY)
read_verilog $env(DACREL_VERILOG)
link_design $env(DACREL_TOP)

# parasitics
if {$env(DACREL_SPEF) ne ""} {
  read_spef $env(DACREL_SPEF)
} else {
  read_spef -min $env(DACREL_MIN_SPEF)
  read_spef -max $env(DACREL_MAX_SPEF)
}
# the victim path's delays, when an SDF is given; the slews stay OpenSTA's own, from the SPEFs
if {$env(DACREL_SDF) ne ""} {
  read_sdf $env(DACREL_SDF)
}

# OpenSTA takes set_input_transition in the library's own slew measure (20 to 80% in ours, derate 1), which is
# the measure of input_slew_ps, so it goes in unscaled: inv_4 into 50 fF at 0.1 ns gave 148.710 ps, the
# bilinear lookup of cell_rise at 0.1 ns.
set_cmd_units -time ns -capacitance pF
set_input_transition $env(DACREL_INPUT_SLEW_NS) [get_ports {a1 a2 a3}]
set_load $env(DACREL_RECEIVER_LOAD_PF) [get_ports {y1 y2 y3}]

# line capacitance
foreach k {1 2 3} {
  puts "dacrel net line$k begin"
  report_net -digits 6 line$k
  puts "dacrel net line$k end"
}

# paths by output edge, with each pin's slew and each driven net's capacitance, which the lookups take
foreach k {1 2 3} {
  foreach edge {rise fall} {
    puts "dacrel path $k $edge begin"
    report_checks -from [get_ports a$k] -${edge}_to [get_ports y$k] -path_delay min_max -unconstrained \
      -format full -fields {slew cap input_pins} -digits 6
    puts "dacrel path $k $edge end"
  }
}
