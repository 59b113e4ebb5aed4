* ============================================================================
* refload.spice       Clamp testbench reference with next-stage loads
* ============================================================================

* Every clamp copy in the clamp testbenches has its own bias_ref on its own
* VRECT, as in the macro, so IB is the real IBC output and its supply current
* counts with the clamp.
.subckt refload VRECT VREF IBC VSS
Xref   VRECT VREF ib1 ib2 itr1 itr2 ibo IBC pg VSS bias_ref
Xlib1  ib1   ib1   VSS   VSS   sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlib2  ib2   ib2   VSS   VSS   sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlitr1 itr1  itr1  VSS   VSS   sky130_fd_pr__nfet_01v8     w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlitr2 itr2  itr2  VSS   VSS   sky130_fd_pr__nfet_01v8     w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlibo  ibo   ibo   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_ib1  ib1  VSS 20f
Cw_ib2  ib2  VSS 20f
Cw_itr1 itr1 VSS 20f
Cw_itr2 itr2 VSS 20f
Cw_ibo  ibo  VSS 30f
Cw_pg   pg   VSS 30f
Cw_ibc  IBC  VSS 20f
.ends refload
