OTIS pin capacitance @TITLE@

* MODEL
.include @CARD@
.temp @TEMPERATURE@
.option method=gear chgtol=1e-19

* CELL
@NETLIST@

* SUPPLIES
VVDD vdd 0 @VDD@
VVSS vss 0 0

* INPUTS (for each state, its write sequence, then one edge of the measured pin)
@SOURCES@

* DEVICE UNDER TEST (outputs unloaded)
@INSTANCE@

* The extracted netlist has no operating point (gmin and source stepping both fail), so the run
* starts from zero on every node and the first write sequence sets the cell up.
.tran @STEP@ @STOP@ 0 @MAXSTEP@ uic

.control
pre_osdi @OSDI@
run

* CURRENT DELIVERED BY THE MEASURED PIN'S SOURCE, LEVELS ABOVE VSS
let pin = -i(@PIN_SOURCE@)
@VECTORS@

* CHARGE OVER EACH EDGE, OUTPUTS BEFORE IT
@MEASURES@

* A MISSING OR NON-NUMERIC MEASURE FAILS THE RUN
@GUARDS@
quit 0
.endc
.end
