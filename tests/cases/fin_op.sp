OTIS single fin operating point
* Node voltages are given relative to the drain, which is held at 0 V so that its branch current
* is read without the rounding noise of the model's 1 mOhm terminal resistors.

* MODEL
.include @CARD@
.temp @TEMP@

* TERMINALS
vgate gdrive 0 @VGD@
vsource s 0 @VSD@
vbulk bdrive 0 @VBD@
vsensedrain 0 d 0
vsensegate gdrive g 0
vsensebulk bdrive b 0

* DEVICE UNDER TEST
N1 d g s b @MODEL@ l=20n nfin=1

.control
pre_osdi @OSDI@
option numdgt=12
option reltol=1e-6
op
let drain = i(vsensedrain)
let gate = i(vsensegate)
let bulk = i(vsensebulk)
print drain gate bulk
.endc
.end
