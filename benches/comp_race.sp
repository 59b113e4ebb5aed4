Horvel comparator latch time-step testbench
* ============================================================================
* comp_race.sp        Rectifier operation under two time-step controls
* ============================================================================
.include ../spice/rect_core.spice
.include ../spice/ldo.spice
.include ../spice/horvel.spice

* ----------------------------------------------------------------------------
* Source, reference and load
* ----------------------------------------------------------------------------
* The amplitude is the paper operating point for 100 uA (Horvel architecture,
* section 4.1), so VRECT stays near {vdd} over the ten cycles.
.param amplitude = {2.40 + (vdd - 1.6) * 0.34 / 0.3}
Vpiezo  sp     ac2    SIN(0 {amplitude} 1meg 0 0 0)
Rpiezo  sp     sm     2300
Vm_in   sm     ac1    0
Vvref   vrefs  0      {vref}
Rvref   vrefs  vref   10k
Rload   vout   0      12k

Vm_sw1  vsw1   vrect  0
Vm_sw2  vsw2   vrect  0
Vm_cmp  vrect  vcmp   0
Vm_bias vrect  vbias  0
Vm_ldo  vrect  vldo   0

* Trim code 0 on both comparators
Vt1_0   trim1_0 0     0
Vt1_1   trim1_1 0     0
Vt1_2   trim1_2 0     0
Vt1_3   trim1_3 0     0
Vt1_4   trim1_4 0     0
Vt2_0   trim2_0 0     0
Vt2_1   trim2_1 0     0
Vt2_2   trim2_2 0     0
Vt2_3   trim2_3 0     0
Vt2_4   trim2_4 0     0

* The switch gates are read inside the core, because G1 and G2 are open-drain
* test outputs with no pull-up here.
Xmacro  ac1 ac2 vrect vsw1 vsw2 vcmp vbias vldo vout vref
+       trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+       g1 g2 0 horvel_blocks

* Pad routes of the test outputs
Cpad1   g1     0      1p
Cpad2   g2     0      1p

.ic v(vrect)={vdd} v(vout)=1.2 v(xmacro.xcore.gs1)={vdd} v(xmacro.xcore.gs2)={vdd}
+ v(xmacro.xcore.xcmpa.w)=0 v(xmacro.xcore.xcmpa.blk)=0 v(xmacro.xcore.xcmpb.w)=0 v(xmacro.xcore.xcmpb.blk)=0
.option method=gear

.control
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=9

* ----------------------------------------------------------------------------
* 1 ns step cap, then ngspice's own control at three tolerances
* ----------------------------------------------------------------------------
* The uncapped runs' 100 ns print step is far above every edge, so the step
* is set by the truncation check alone. The blank holds D high through Z once
* F has risen, so D, F and Z form a loop with two stable states until ED
* falls. A long step at the default tolerances can land on the closed state
* with no rise of C, and the two tighter runs show whether a second closing
* stays as the error control is tightened.
save v(xmacro.xcore.gs1) v(xmacro.xcore.gs2) v(vrect) i(vm_sw1) i(vm_sw2) i(vm_cmp)
option trtol=1
rusage time
tran 0.2n 10u 0 1n
rusage time
wrdata race_capped.txt v(xmacro.xcore.gs1) v(xmacro.xcore.gs2) v(vrect) i(vm_sw1) i(vm_sw2) i(vm_cmp)

reset
save v(xmacro.xcore.gs1) v(xmacro.xcore.gs2) v(vrect) i(vm_sw1) i(vm_sw2) i(vm_cmp)
option trtol=7
tran 100n 10u
rusage time
wrdata race_free.txt v(xmacro.xcore.gs1) v(xmacro.xcore.gs2) v(vrect) i(vm_sw1) i(vm_sw2) i(vm_cmp)

reset
save v(xmacro.xcore.gs1) v(xmacro.xcore.gs2) v(vrect) i(vm_sw1) i(vm_sw2) i(vm_cmp)
option trtol=1
tran 100n 10u
rusage time
wrdata race_free_trtol1.txt v(xmacro.xcore.gs1) v(xmacro.xcore.gs2) v(vrect) i(vm_sw1) i(vm_sw2) i(vm_cmp)

reset
save v(xmacro.xcore.gs1) v(xmacro.xcore.gs2) v(vrect) i(vm_sw1) i(vm_sw2) i(vm_cmp)
option trtol=7 reltol=1e-4
tran 100n 10u
rusage time
wrdata race_free_reltol.txt v(xmacro.xcore.gs1) v(xmacro.xcore.gs2) v(vrect) i(vm_sw1) i(vm_sw2) i(vm_cmp)
quit
.endc

.end
