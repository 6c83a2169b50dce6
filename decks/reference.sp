OTIS reference run @TITLE@

* MODEL
.include @CARD@
.temp @TEMPERATURE@
* The default chgtol of 1e-14 C is far above the charge on 0.1 fF, so without a tighter value
* the step grows past the edges and the run stops with a timestep too small.
.option method=gear chgtol=1e-19

* CELL
@NETLIST@

* SUPPLIES
* VDD is held at 0 V and VSS at -VDD. The card sets no source or drain sheet resistance, so the
* model puts its 1 mOhm floor there, and at 0.7 V that conductance adds terms of about 700 A to
* the nodal equations. The supply branch current then rounds in steps of 2^-40 A (0.9 pA). With
* the supply rail at 0 V those terms vanish from its equation.
VVDD vdd 0 0
VVSS vss 0 @VSS@

* INPUTS (write sequence, then the final vector held)
@SOURCES@

* DEVICE UNDER TEST
@INSTANCE@

* OUTPUT LOADS
@LOADS@

* HOLD CLOCK
* The transient stops at each hold on this node, which equals the time. A stop on time itself
* puts a breakpoint there and changes every later step, and this source leaves the samples of a
* whole run bit for bit.
botis_time otis_time 0 v=time

* The run starts from every node at 0 V with no operating point (uic). Below 0 C the
* operating point of the first vector fails with "timestep too small" on the latch loops, even
* after gmin and source stepping with itl1=1000, and the write sequence sets every node anyway.
.tran @STEP@ @STOP@ 0 @MAXSTEP@ uic

* The stages of the hold come on standard input one at a time, and the run ends at the first
* hold that settles.
.control
pre_osdi @OSDI@
.endc
.end
