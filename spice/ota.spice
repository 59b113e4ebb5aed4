* ============================================================================
* ota.spice           Current-mirror OTA with PMOS LVT input pair
* ============================================================================

.subckt ota INP INN OUT VRECT IB VSS

* ----------------------------------------------------------------------------
* Bias and tail
* ----------------------------------------------------------------------------
XBIAS  IB    IB    VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2  l=4 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ long L for a stable 0.5 uA copy
XTAIL  TAIL  IB    VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=4  l=4 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ twice the bias diode, 1 uA

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* Bulks are tied to TAIL to keep the body effect off the 0.6 V common mode.
XINP   DP    INP   TAIL  TAIL  sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 36 um2 for 2.6 mV pair sigma, W/L 16 for gm/I
XINN   DN    INN   TAIL  TAIL  sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 36 um2 for 2.6 mV pair sigma, W/L 16 for gm/I

* ----------------------------------------------------------------------------
* NMOS mirrors
* ----------------------------------------------------------------------------
XDP    DP    DP    VSS   VSS   sky130_fd_pr__nfet_01v8     w=2  l=6 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ moderate inversion, gm/Id 15 at 0.47 uA (tt), low offset gain
XSINK  OUT   DP    VSS   VSS   sky130_fd_pr__nfet_01v8     w=2  l=6 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ matches XDP, long L for output resistance
XDN    DN    DN    VSS   VSS   sky130_fd_pr__nfet_01v8     w=2  l=6 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ as XDP
XFOLD  UP    DN    VSS   VSS   sky130_fd_pr__nfet_01v8     w=2  l=6 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ matches XDN

* ----------------------------------------------------------------------------
* PMOS mirror to output
* ----------------------------------------------------------------------------
XUP    UP    UP    VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=4  l=4 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ W/L 1 keeps Vdsat low near VRECT
XSRC   OUT   UP    VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=4  l=4 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ matches XUP

* ----------------------------------------------------------------------------
* Wire loads, estimated
* ----------------------------------------------------------------------------
Cw_tail     TAIL   VSS 5f
Cw_dp       DP     VSS 5f
Cw_dn       DN     VSS 5f
Cw_up       UP     VSS 5f
Cw_out      OUT    VSS 10f

.ends ota
