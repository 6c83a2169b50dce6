INVx1 leakage with the input low, from a transient hold, against the offset study's operating point

* MODEL
.include @CARD@
.temp @TEMPERATURE@
.option method=gear

* CELL
@NETLIST@

* SUPPLIES
vvdd vdd 0 0
vvss vss 0 @VSS@

* INPUT LOW, OUTPUT HIGH
vin a 0 @VSS@
cload y vss 0.1f
@INSTANCE@

.tran 1p 200n 0 1n uic

.control
pre_osdi @OSDI@
run
let supply = -i(vvdd)
meas tran held find supply at=200n
.endc
.end
