* ============================================================================
* fixture.spice  Supplies, bias, loads and detector for channel benches
* ============================================================================
.include build/channel.spice
* first guesses of the operating point at the supply's corner (make nodeset)
.include build/nodeset.spice

* supply and bias
vdd    vdd    0      {vdd}
ibias  vdd    ibias  10u
rbias  vdd    ibias  1g
cibias ibias  0      2p

* FAST pin, low unless a bench drives fast_drive with a source of its own
rfastd fast_drive 0    1meg
rfast  fast_drive fast 1k
cfast  fast   0      50f

* channel
xchan  in test csp_out tac_out sat ft_valid pileup ibias vdd 0 fast channel

* detector, 4 pF behind 50 ohm
cdet   det    0      4p
rdet   det    in     50

* TEST held at VSS by its 50 ohm driver
vtest  tdrive 0      0
rtest  tdrive test   50

* operating point
* The reset loop (SAT, RST, a 2 uA sink against a 20 pA feedback resistor) has a gain of
* about 1e5 at DC, and Newton iteration from a zero guess does not converge. The control
* lines are held at their idle levels for the operating point only (.ic, no uic), which is
* the idle state that the control logic holds, and are released when the transient starts.
* TAC_RST is held at 3.3 V, a logic high at every corner, so at the 3.0 V and 3.6 V corners
* it steps to the rail when released.
.ic v(sat)=0 v(xchan.rst)=0 v(xchan.hold)=0 v(xchan.xfer)=0 v(xchan.tac_rst)=3.3
+ v(ft_valid)=0 v(pileup)=0 v(xchan.pon)=0

* output loads
cout   csp_out 0     2p
ctac   tac_out 0     2p

