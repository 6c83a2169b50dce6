INVx1 output held at its rail by one on device, for the solver's rail-node test

* MODEL
.include @CARD@
.temp @TEMPERATURE@
.option vntol=1e-13 reltol=1e-10 abstol=1e-18

* CELL
@NETLIST@

* SUPPLIES
* VDD sits at 0 V and VSS at -VDD, so the high output's small offset from its rail prints in
* full precision
vvdd vdd 0 0
vvss vss 0 @VSS@

* INPUT LOW, OUTPUT HIGH
vin a 0 @VSS@
@INSTANCE@

.control
pre_osdi @OSDI@
op
print v(y)
.endc
.end
