# sta -no_init -no_splash -exit sta/report_power.tcl, with OTIS_LIBERTY (a written library),
# OTIS_NETLIST (its mapped design) and OTIS_HOLDS (the pin holds that otis check writes)
read_liberty $::env(OTIS_LIBERTY)
read_verilog $::env(OTIS_NETLIST)
link_design otis_power
source $::env(OTIS_HOLDS)

# Pins are held by their input ports only. Activity set on IQ gives both !IQ and !IQN a duty of
# one, and report_power then adds a negative share of cell_leakage_power.
set step 0
foreach holds $otis_steps {
  foreach hold $holds {
    set_power_activity -input_ports [lindex $hold 0] -density 0 -duty [lindex $hold 1]
  }
  puts "otis step $step"
  report_power -instances [get_cells $otis_instances] -digits 6
  incr step
}
puts "otis steps $step"
