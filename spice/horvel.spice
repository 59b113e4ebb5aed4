* ============================================================================
* horvel.spice        Horvel power-recovery macro, top level
* ============================================================================

* ----------------------------------------------------------------------------
* Storage capacitor
* ----------------------------------------------------------------------------
* 1000 MIM units of 31.5 um square, 2.0 nF. It lies outside the drawn core.
.subckt storage VRECT VSS
Xcap VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=1000   $ 2 fF/um2, 2.0 nF
.ends storage

* ----------------------------------------------------------------------------
* Blocks with separate supply pins
* ----------------------------------------------------------------------------
* The top level joins VSW1, VSW2, VCMP, VBIAS and VLDO to VRECT, the storage
* node. Testbenches keep them apart so that each block's current can be
* metered. VSW1 and VSW2 are the switch outputs and VCMP the comparators'
* supply and sense. The clamp shares VBIAS with the reference, so its idle
* current counts as quiescent.
.subckt horvel_blocks AC1 AC2 VRECT VSW1 VSW2 VCMP VBIAS VLDO VOUT VREF
+ TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4
+ G1 G2 VSS

Xref  VBIAS VREF ib1 ib2 itr1 itr2 ibo ibc pg VSS bias_ref
Xcore AC1 AC2 VSW1 VSW2 VCMP G1 G2 ib1 ib2 itr1 itr2
+ TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4 VSS rect_core
Xldo  VLDO VOUT VREF ibo pg VSS ldo
Xclamp VBIAS VREF ibc VSS clamp
Xstore VRECT VSS storage

* routing between blocks, estimated
Cw_ib1  ib1  VSS 20f
Cw_ib2  ib2  VSS 20f
Cw_itr1 itr1 VSS 20f
Cw_itr2 itr2 VSS 20f
Cw_ibo  ibo  VSS 30f
Cw_pg   pg   VSS 30f
Cw_ibc  ibc  VSS 20f
.ends horvel_blocks

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
.subckt horvel AC1 AC2 VRECT VOUT VREF
+ TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4
+ G1 G2 VSS
Xblocks AC1 AC2 VRECT VRECT VRECT VRECT VRECT VRECT VOUT VREF
+ TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4
+ G1 G2 VSS horvel_blocks
.ends horvel
