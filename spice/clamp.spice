* ============================================================================
* clamp.spice         Regulating NMOS shunt clamp for VRECT
* ============================================================================

.subckt clamp VRECT VREF IB VSS

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------
* 16 equal units of about 400 kOhm with the tap at 5/16. The tap meets VREF
* at VRECT = 1.92 V, and the ratio holds over corners and temperature.
* XCF raises the tap gain for fast edges above 5/16. Its size is limited
* twice. A 10 mV/us start-up ramp through it must not trip the clamp below
* 1.90 V, and it adds to the loop gain near the 1 MHz crossover at 150 uA.
XRT1  VRECT T1    VSS   sky130_fd_pr__res_high_po w=0.35 l=400   $ 6.4 MOhm total, 0.3 uA at 1.9 V
XRT2  T1    T2    VSS   sky130_fd_pr__res_high_po w=0.35 l=400   $ equal unit for the ratio
XRT3  T2    T3    VSS   sky130_fd_pr__res_high_po w=0.35 l=400   $ equal unit for the ratio
XRT4  T3    T4    VSS   sky130_fd_pr__res_high_po w=0.35 l=400   $ equal unit for the ratio
XRT5  T4    T5    VSS   sky130_fd_pr__res_high_po w=0.35 l=400   $ equal unit for the ratio
XRT6  T5    T6    VSS   sky130_fd_pr__res_high_po w=0.35 l=400   $ equal unit for the ratio
XRT7  T6    T7    VSS   sky130_fd_pr__res_high_po w=0.35 l=400   $ equal unit for the ratio
XRT8  T7    T8    VSS   sky130_fd_pr__res_high_po w=0.35 l=400   $ equal unit for the ratio
XRT9  T8    T9    VSS   sky130_fd_pr__res_high_po w=0.35 l=400   $ equal unit for the ratio
XRT10 T9    T10   VSS   sky130_fd_pr__res_high_po w=0.35 l=400   $ equal unit for the ratio
XRT11 T10   TAP   VSS   sky130_fd_pr__res_high_po w=0.35 l=400   $ equal unit for the ratio
XRB1  TAP   B1    VSS   sky130_fd_pr__res_high_po w=0.35 l=400   $ equal unit for the ratio
XRB2  B1    B2    VSS   sky130_fd_pr__res_high_po w=0.35 l=400   $ equal unit for the ratio
XRB3  B2    B3    VSS   sky130_fd_pr__res_high_po w=0.35 l=400   $ equal unit for the ratio
XRB4  B3    B4    VSS   sky130_fd_pr__res_high_po w=0.35 l=400   $ equal unit for the ratio
XRB5  B4    VSS   VSS   sky130_fd_pr__res_high_po w=0.35 l=400   $ equal unit for the ratio
XCF   VRECT TAP         sky130_fd_pr__cap_mim_m3_1  w=10   l=10                                               $ 0.2 pF, 0.4 pF leaves 44 deg at 150 uA

* ----------------------------------------------------------------------------
* Bias and tail
* ----------------------------------------------------------------------------
XBIAS  IB     IB     VRECT  VRECT  sky130_fd_pr__pfet_01v8_lvt w=2    l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ diode for the 0.25 uA IB, long L for the copies
XTAIL  TAIL   IB     VRECT  VRECT  sky130_fd_pr__pfet_01v8_lvt w=12   l=4   nf=1 ad=3.48  as=3.48  pd=24.58 ps=24.58  $ 6x copy, 1.24 uA tail at tt for the pair gm

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* Bulks go to TAIL for the lower slope factor. X stays below about 0.7 V,
* so the lower tail voltage costs no headroom.
XINT   MIRROR TAP    TAIL   TAIL   sky130_fd_pr__pfet_01v8_lvt w=8    l=2   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 16 um2 for low offset, moderate inversion, gm/Id 15 at 0.62 uA (tt)
XINR   X      VREF   TAIL   TAIL   sky130_fd_pr__pfet_01v8_lvt w=8    l=2   nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58  $ matches XINT

* ----------------------------------------------------------------------------
* NMOS mirror load
* ----------------------------------------------------------------------------
XMD    MIRROR MIRROR VSS    VSS    sky130_fd_pr__nfet_01v8     w=4    l=4   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ long L for gain, W brings MIRROR down toward X
XMO    X      MIRROR VSS    VSS    sky130_fd_pr__nfet_01v8     w=4    l=4   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ matches XMD

* ----------------------------------------------------------------------------
* Loop compensation
* ----------------------------------------------------------------------------
* X integrates into XCC. For fast edges X moves by the pair current times
* XRZ, which sets the speed from idle. XRZ is 12 series segments, as it is
* drawn, so its poly capacitance is spread along the line. A single 6000 um
* device puts half of it on X and costs about 20 degrees at 150 uA.
XRZ1   X      Z1     VSS           sky130_fd_pr__res_high_po   w=0.35 l=500                                              $ 6 MOhm in 12 segments, proportional gain from idle
XRZ2   Z1     Z2     VSS           sky130_fd_pr__res_high_po   w=0.35 l=500                                              $ segment
XRZ3   Z2     Z3     VSS           sky130_fd_pr__res_high_po   w=0.35 l=500                                              $ segment
XRZ4   Z3     Z4     VSS           sky130_fd_pr__res_high_po   w=0.35 l=500                                              $ segment
XRZ5   Z4     Z5     VSS           sky130_fd_pr__res_high_po   w=0.35 l=500                                              $ segment
XRZ6   Z5     Z6     VSS           sky130_fd_pr__res_high_po   w=0.35 l=500                                              $ segment
XRZ7   Z6     Z7     VSS           sky130_fd_pr__res_high_po   w=0.35 l=500                                              $ segment
XRZ8   Z7     Z8     VSS           sky130_fd_pr__res_high_po   w=0.35 l=500                                              $ segment
XRZ9   Z8     Z9     VSS           sky130_fd_pr__res_high_po   w=0.35 l=500                                              $ segment
XRZ10  Z9     Z10    VSS           sky130_fd_pr__res_high_po   w=0.35 l=500                                              $ segment
XRZ11  Z10    Z11    VSS           sky130_fd_pr__res_high_po   w=0.35 l=500                                              $ segment
XRZ12  Z11    COMP   VSS           sky130_fd_pr__res_high_po   w=0.35 l=500                                              $ segment
XCC    COMP   VSS                  sky130_fd_pr__cap_mim_m3_1  w=70   l=70                                               $ 10 pF, zero well below the 1 uA crossover

* ----------------------------------------------------------------------------
* Idle floor for COMP
* ----------------------------------------------------------------------------
* XCL holds COMP, not X, at the stack voltage of XDA and XDB less its own
* gate-source voltage, just below the X level for 1 uA in the shunt.
* Below the trip point the pair sinks current through XRZ and holds X
* under COMP, so the shunt idles at tens of nA. Past the trip point X
* rises from COMP through XRZ at once, and the integrator starts near the
* shunt threshold, after idle and after start-up alike. The floor is set
* by size ratios and tracks the corners.
XPA    BF     IB     VRECT  VRECT  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=20  nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ 1/20 copy of the IB diode, 12 nA for the stack
XDB    BF     BF     AF     VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=1   nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ 4x W/L of XCL, lowers the floor by one ratio
XDA    AF     AF     VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=2   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ XM2 size, sets the floor
XCL    VRECT  BF     COMP   VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=4   nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ follower, off once COMP rises past the floor

* ----------------------------------------------------------------------------
* Shunt driver
* ----------------------------------------------------------------------------
* X drives only the small XM2, and the current gain of 190 through XD2,
* XM3 and XDY drives the shunt gate. The pull-up on the shunt gate thus
* grows exponentially with X instead of being capped by the tail.
* XD2 and XM3 are standard-Vt because lvt leakage at ff 70C, times 48 in
* the shunt, gave 1.8 uA at idle.
XM2    D2     X      VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=2   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ narrow, X near MIRROR at 1 uA for a low pair offset
XD2    D2     D2     VRECT  VRECT  sky130_fd_pr__pfet_01v8     w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ diode, 0.7 V headroom left at ss 0C
XM3    Y      D2     VRECT  VRECT  sky130_fd_pr__pfet_01v8     w=4    l=0.5 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 4x XD2
XDY    Y      Y      VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ diode, shunt is 48x

* ----------------------------------------------------------------------------
* Slew boost
* ----------------------------------------------------------------------------
* XSENSE copies the shunt gate current (4 times the XM2 current), and XSD
* mirrors it into two comparison nodes. Each node sources 8 times the XM2
* current against a sink of 24 times an XM2 copy driven from COMP, so it
* rises only while X is well above COMP. The excess then charges COMP
* through XCD and the shunt gate through XGD.
* X equals COMP in every steady state and stays below it at idle and on
* the start-up ramp, so both diodes stay off there. The standing current
* of the two branches in regulation (16 times the XM2 current) adds to the
* shunt transconductance and costs 1 to 1.5 degrees at 150 uA.
* From idle the proportional path alone needs about 20 mV of VRECT above
* the trip before COMP catches up, and the boost removes most of it.
XSENSE SENSE  Y      VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ XDY size, senses the shunt gate current
XSD    SENSE  SENSE  VRECT  VRECT  sky130_fd_pr__pfet_01v8     w=1    l=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ diode, kept off D2 to spare the loop a pole
XCS    BOOSTC SENSE  VRECT  VRECT  sky130_fd_pr__pfet_01v8     w=2    l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2x XSD
XCR    BOOSTC COMP   VSS    VSS    sky130_fd_pr__nfet_01v8     w=24   l=2   nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58  $ 24x XM2, 3 times the source at balance
XCD    BOOSTC BOOSTC COMP   VSS    sky130_fd_pr__nfet_01v8     w=1    l=1   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ diode into COMP, reverse biased in regulation
XGS    BOOSTG SENSE  VRECT  VRECT  sky130_fd_pr__pfet_01v8     w=2    l=0.5 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2x XSD
XGR    BOOSTG COMP   VSS    VSS    sky130_fd_pr__nfet_01v8     w=24   l=2   nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58  $ matches XCR
XGD    BOOSTG BOOSTG Y      VSS    sky130_fd_pr__nfet_01v8     w=1    l=1   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ diode into the shunt gate

* ----------------------------------------------------------------------------
* Bias-present enable
* ----------------------------------------------------------------------------
* XUP, a weak copy of the IB diode, holds ENABLE at VRECT. With no current
* in IB only the leakage of XLEAK is left, which pulls ENABLE low and opens
* XEN, so the shunt cannot conduct before the reference runs.
XUP    ENABLE IB     VRECT  VRECT  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=20  nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ W/L 1/20 of the diode, about 12 nA pull-up
XLEAK  ENABLE VSS    VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=4   nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ off device, pA pull-down

* ----------------------------------------------------------------------------
* Shunt
* ----------------------------------------------------------------------------
XSHUNT VRECT  Y      FOOT   VSS    sky130_fd_pr__nfet_01v8     w=20   l=0.5 nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58  $ same L as XDY for the mirror ratio; standard Vt for low leakage
XEN    FOOT   ENABLE VSS    VSS    sky130_fd_pr__nfet_01v8     w=20   l=0.5 nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58  $ full VRECT gate drive, under 20 mV drop at 200 uA

* ----------------------------------------------------------------------------
* Wire loads, estimated
* ----------------------------------------------------------------------------
Cw_x        X      VSS 5f
Cw_comp     COMP   VSS 5f
Cw_y        Y      VSS 5f
Cw_tap      TAP    VSS 5f
Cw_mirror   MIRROR VSS 5f
Cw_tail     TAIL   VSS 5f
Cw_sense    SENSE  VSS 5f
Cw_boostc   BOOSTC VSS 5f
Cw_boostg   BOOSTG VSS 5f

.ends clamp
