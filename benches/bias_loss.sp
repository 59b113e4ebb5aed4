Horvel comparator bias-loss testbench
* ============================================================================
* bias_loss.sp        Switch held open after one comparator loses IB
* ============================================================================
.include ../spice/rect_core.spice

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* IB1 is cut at tcut, after the trim current has settled. The switch must
* be open and stay open from tcut + settle to the end.
.param level     = {vdd}
.param amplitude = {2.40 + (level - 1.6) * 0.34 / 0.3}
.param tcut      = 8u
.param settle    = 3u
.param tend      = 20u
.csparam tcut    = {tcut}
.csparam settle  = {settle}
.csparam tend    = {tend}

* ----------------------------------------------------------------------------
* Supply, source and reference
* ----------------------------------------------------------------------------
* VRECT is held by the tester through 1 Ohm, so it stays at the level while
* one switch no longer conducts.
Vsupply vsup   0      {level}
Rsupply vsup   vrect  1
Vpiezo  sp     ac2    SIN(0 {amplitude} 1meg 0 0 0)
Rpiezo  sp     ac1    2300
Vvref   vrefs  0      {vref}
Rvref   vrefs  vref   10k

* Trim code 0 on both comparators
Vt1_0   t1_0   0      0
Vt1_1   t1_1   0      0
Vt1_2   t1_2   0      0
Vt1_3   t1_3   0      0
Vt1_4   t1_4   0      0
Vt2_0   t2_0   0      0
Vt2_1   t2_1   0      0
Vt2_2   t2_2   0      0
Vt2_3   t2_3   0      0
Vt2_4   t2_4   0      0

* ----------------------------------------------------------------------------
* Reference and rectifier core
* ----------------------------------------------------------------------------
* The cut sits at the reference output, so the IB1 route stays on the
* comparator side and discharges with its gates. A kit NMOS stands in for
* the broken route: its gate falls from 1.8 V to VSS at tcut.
Xref    vrect  vref   ibr1 ib2 itr1 itr2 ibo ibc pg 0 bias_ref
XCUT    ibr1   cut    ib1    0      sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ kOhm when on, far below the route's MOhm
Vcut    cut    0      PWL(0 1.8 {tcut} 1.8 {tcut + 1n} 0)
Xcore   ac1 ac2 vrect vrect vrect g1 g2 ib1 ib2 itr1 itr2
+       t1_0 t1_1 t1_2 t1_3 t1_4 t2_0 t2_1 t2_2 t2_3 t2_4 0 rect_core

* Pad routes of the test outputs
Cpad1   g1     0      1p
Cpad2   g2     0      1p

* Loads the reference outputs see in the macro: the bias diodes of the
* LDO's OTA and of the clamp
XLBO    ibo    ibo    vrect  vrect  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XBIAS of the OTA
XLBC    ibc    ibc    vrect  vrect  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XBIAS of the clamp
Cw_ib1  ib1    0      20f
Cw_ib2  ib2    0      20f
Cw_itr1 itr1   0      20f
Cw_itr2 itr2   0      20f
Cw_pg   pg     0      30f

.option method=gear

.control
set num_threads=1
set noaskquit

save v(vrect) v(xcore.gs1) v(xcore.gs2) v(xcore.xcmpa.k) v(ib1)
tran 2n $&tend 0 5n

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------
* Comparator 1 must close its switch before the cut, or the run proves
* nothing, and comparator 2 must keep closing after it.
let half = 0.5 * v(vrect)
let before = (time gt 2e-6) * (time lt tcut)
let after = time gt (tcut + settle)
let closed1 = v(xcore.gs1) lt half
let closed2 = v(xcore.gs2) lt half
let khigh = v(xcore.xcmpa.k) gt half
set failures = 0

if vecmax(before * closed1) lt 0.5
  echo "diag: switch 1 never closed before the cut"
  set failures = 1
end
if vecmax(after * closed2) lt 0.5
  echo "diag: switch 2 stopped closing after the cut"
  set failures = 1
end
if vecmax(after * closed1) gt 0.5
  echo "diag: switch 1 closed again after the cut"
  set failures = 1
end
if vecmin(khigh + (1 - after)) lt 0.5
  echo "diag: K fell low after the cut"
  set failures = 1
end

* K rise and last closing of switch 1, both from the cut
let cutting = time gt tcut
let k_rise = vecmin(time + 1 * (1 - cutting * khigh)) - tcut
let last_closed = vecmax(time * cutting * closed1) - tcut
if k_rise gt 0.5
  echo "diag: K never rose"
  set failures = 1
end
let k_rise_us = k_rise * 1e6
let last_closed_us = last_closed * 1e6
if last_closed lt 0
  let last_closed_us = 0
end
let ib_left = v(ib1)[length(time) - 1]
echo "diag: K high $&k_rise_us us after the cut, switch 1 last closed $&last_closed_us us after it, IB1 at $&ib_left V at the end"

if $failures gt 0
  echo "diag: a check failed, no figure"
else
  echo "k_high_us = $&k_rise_us"
  echo "last_closing_us = $&last_closed_us"
end
quit
.endc

.end
