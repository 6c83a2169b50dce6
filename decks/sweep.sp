OTIS device sweep, one fin
* The drain is held at 0 V and the other terminals are driven relative to it. The model joins
* drain and source to internal nodes through 1 mOhm, so the branch current of a terminal away
* from 0 V carries rounding noise of tens of fA; the drain current is read where it is exact.

* MODEL
.include @CARD@
.temp @TEMP@

* GRID INDEX SOURCES
vgsindex xg 0 0
vdsindex xd 0 0
vbsvalue xb 0 0

* BIAS, NEGATED FOR A PMOS
bsource s 0 v = -(@SIGN@) * pwl(v(xd), @VDS_PWL@)
bgate gdrive 0 v = v(s) + (@SIGN@) * pwl(v(xg), @VGS_PWL@)
bbulk bdrive 0 v = v(s) + (@SIGN@) * v(xb)

* SENSE SOURCES
vsensedrain 0 d 0
vsensegate gdrive g 0
vsensebulk bdrive b 0

* CURRENT MONITORS
* Each current is copied onto a node at 1 V per pA. The model's internal voltage limiting can
* leave a dc sweep point converged on its node voltages while the currents still lag by several
* percent, so the currents are made part of the convergence test.
hmonitordrain mdrain 0 vsensedrain 1e12
hmonitorgate mgate 0 vsensegate 1e12
hmonitorbulk mbulk 0 vsensebulk 1e12

* DEVICE UNDER TEST
N1 d g s b @MODEL@ l=20n nfin=1

.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
option numdgt=12
option reltol=1e-6

* ONE NESTED DC SWEEP PER BULK BIAS
foreach vbs @VBS_LIST@
  alter vbsvalue dc = $vbs
  dc vgsindex 0 @VGS_LAST@ 1 vdsindex 0 @VDS_LAST@ 1

* A vector that cannot be formed keeps its placeholder of length 1 and fails the count below.
  let vgs = 0
  let vds = 0
  let vbs = 0
  let id = 0
  let ig = 0
  let ib = 0
  let vgs = (@SIGN@) * (v(g) - v(s))
  let vds = (@SIGN@) * (v(d) - v(s))
  let vbs = (@SIGN@) * (v(b) - v(s))
  let id = (@SIGN@) * i(vsensedrain)
  let ig = (@SIGN@) * i(vsensegate)
  let ib = (@SIGN@) * i(vsensebulk)

* COMPLETE SWEEP CHECK
  let points = length(vgs) + length(vds) + length(vbs) + length(id) + length(ig) + length(ib)
  if points <> 6 * @POINTS@
    echo SWEEP INCOMPLETE AT VBS $vbs
    quit 1
  end

  wrdata @OUTPUT@ vgs vds vbs id ig ib
  set appendwrite
end
quit 0
.endc
.end
