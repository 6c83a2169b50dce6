# yosys -c sta/map.tcl, with OTIS_LIBERTY (a written library), OTIS_FLAVOUR (R, L or SL),
# OTIS_NETLIST (the mapped Verilog; the JSON netlist goes beside it) and, where the library lacks
# cells of the design, OTIS_WITHOUT (their names, as DHLx1 ICGx1)
set liberty $::env(OTIS_LIBERTY)
set flavour $::env(OTIS_FLAVOUR)
set netlist $::env(OTIS_NETLIST)
set design [file join [file dirname [info script]] otis_power.v]
set without {}
if {[info exists ::env(OTIS_WITHOUT)]} {
  set without $::env(OTIS_WITHOUT)
}
set defines [list -DSCAN_FLOP=SDFHx1_ASAP7_75t_$flavour]
foreach cell $without {
  lappend defines -DOTIS_WITHOUT_$cell
}

# READ
yosys read_liberty -lib $liberty
yosys read_verilog -icells {*}$defines $design
yosys hierarchy -check -top otis_power
yosys proc
yosys opt

# MAP, WITH NO COMBINATIONAL CELLS
# abc -liberty stops with "ABC failed with status B" on the kit's libraries, so the design needs
# none; the inverters on QN are absorbed by dfflibmap
yosys clockgate -liberty $liberty
yosys simplemap
yosys opt
yosys dfflibmap -liberty $liberty
yosys opt -purge

# TEST ENABLE OF THE CLOCK GATE ON A PORT
# clockgate ties SE low; a port of its own lets report_power hold it high as well
if {"ICGx1" ni $without} {
  set selection [file rootname $netlist].icg
  yosys select -write $selection t:ICGx1_ASAP7_75t_$flavour
  set file [open $selection]
  set gates [split [string trim [read $file]] "\n"]
  close $file
  if {[llength $gates] != 1} {
    error "clockgate placed [llength $gates] ICGx1_ASAP7_75t_$flavour cells, not one"
  }
  yosys cd otis_power
  yosys rename [lindex [split [lindex $gates 0] /] end] gate
  yosys add -input test_se 1
  yosys connect -port gate SE test_se
  yosys cd
}

# NAMES AND CHECKS
yosys rename -wire -suffix _reg
yosys select -assert-none {t:$*}
yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr $netlist
yosys write_json [file rootname $netlist].json
