* ============================================================================
* ldo.spice           PMOS-pass LDO, 1.2 V from VRECT
* ============================================================================

.subckt ldo VRECT VOUT VREF IBO PG VSS

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------
XOTA   FB    VREF  GATE  VRECT IBO   VSS   ota

* ----------------------------------------------------------------------------
* Pass device and power-good hold-off
* ----------------------------------------------------------------------------
XPASS  VOUT  GATE  VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=40 l=1   nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 100 uA at ss 0C 1.6 V with gate at 0.72 V, L=1 for leakage
XHOLD  GATE  PG    VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ overpowers the 1 uA OTA sink, small leakage

* ----------------------------------------------------------------------------
* Feedback divider
* ----------------------------------------------------------------------------
XRTOP  VOUT  FB    VSS   sky130_fd_pr__res_high_po w=0.69 l=952.2  $ 450 kOhm, 1.33 uA at 1.2 V
XRBOT  FB    VSS   VSS   sky130_fd_pr__res_high_po w=0.69 l=952.2  $ 450 kOhm, matches XRTOP

* ----------------------------------------------------------------------------
* Miller compensation
* ----------------------------------------------------------------------------
XRZ    GATE  ZERO  VSS   sky130_fd_pr__res_high_po w=0.69 l=211   $ 100 kOhm, zero near the no-load output pole
XCC    ZERO  VOUT  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6     $ 11 pF for 50 kHz unity gain

* ----------------------------------------------------------------------------
* Output capacitor
* ----------------------------------------------------------------------------
XCOUT  VOUT  VSS   sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55    $ 100 pF

* ----------------------------------------------------------------------------
* Wire loads, estimated
* ----------------------------------------------------------------------------
Cw_gate     GATE   VSS 20f
Cw_fb       FB     VSS 10f
Cw_zero     ZERO   VSS 5f

.ends ldo
