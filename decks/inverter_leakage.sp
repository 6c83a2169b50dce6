OTIS kit offset study @TITLE@

* MODEL
.include @CARD@
.temp @TEMPERATURE@

* CELL
@NETLIST@

* SUPPLIES
* VDD is held at 0 V and VSS at -VDD, as in the reference deck, so the supply branch current
* does not round in steps of 0.9 pA on the model's 1 mOhm terminal resistances.
VVDD vdd 0 0
VVSS vss 0 @VSS@

* INPUT
VIN @INPUT_NODE@ 0 @INPUT_LEVEL@

* DEVICE UNDER TEST (output unloaded)
@INSTANCE@

.control
pre_osdi @OSDI@
op

* CURRENTS DELIVERED BY THE SOURCES, OUTPUT ABOVE VSS
let supply = -i(vvdd)
let input = -i(vin)
let output = v(@OUTPUT_NODE@) - v(vss)
print supply input output
quit 0
.endc
.end
