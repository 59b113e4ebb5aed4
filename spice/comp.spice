* ============================================================================
* comp.spice          Common-gate comparator with trim and one-pulse latch
* ============================================================================

.subckt comp AC ACB VRECT G GT IB ITR T0 T1 T2 T3 T4 VSS

* ----------------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------------
XBIAS   IB  IB  VSS   VSS   sky130_fd_pr__nfet_01v8     w=2    l=2    nf=2 ad=0.29   as=0.58   pd=2.58  ps=5.16    $ two fingers like the sinks, 1 uA from bias_ref
XSINKR  A   IB  VSS   VSS   sky130_fd_pr__nfet_01v8     w=2    l=2    nf=2 ad=0.29   as=0.58   pd=2.58  ps=5.16    $ 1 uA, reference branch, drain between the two fingers
XSINKI  B   IB  VSS   VSS   sky130_fd_pr__nfet_01v8     w=2    l=2    nf=2 ad=0.29   as=0.58   pd=2.58  ps=5.16    $ matches XSINKR, half the drain junction on B

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------
* The input resistors sit in trim_dac with the code units they set a step
* for. Each input device carries a cascode on the same gate. It pins the drain of
* the lower device to A, so a shift of SR by the trim cannot reach the trip
* point through the drain voltage of XINPUT.
XINREF  XR  A   SR    SR    sky130_fd_pr__pfet_01v8_lvt w=2    l=2    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ long for matching, shares its well with XCASR
XCASR   A   A   XR    SR    sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 nf=2 ad=0.29   as=0.58   pd=2.58  ps=5.16    $ cascode, six times the W/L of XINREF, drain between the fingers
XINPUT  XI  A   SI    SI    sky130_fd_pr__pfet_01v8_lvt w=2    l=2    nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ matches XINREF
XCASI   B   A   XI    SI    sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 nf=2 ad=0.29   as=0.58   pd=2.58  ps=5.16    $ matches XCASR
XTRIM   ITR T0  T1  T2  T3  T4  AC  VRECT SI  SR  VSS trim_dac

* ----------------------------------------------------------------------------
* Clamp of B
* ----------------------------------------------------------------------------
* While the switch conducts, XCL holds B near A rather than near SI, so B
* has little to travel at turn-off. XCLA draws the same current from A as XCL
* draws from B at balance, and XALS is matched by XALI on B, so the clamp
* leaves the trip point where it was. AL hangs from its own 0.1 uA rather
* than from the reference branch, so the sinks on A and B see the same drain
* voltage at balance and AL needs no headroom below the sinks. The clamp
* level must stay well above the offset of the second-stage pair, or C sits
* near the squaring threshold while the switch conducts. A wide clamp also
* conducts at balance, which lowers the gain at B and lets the second stage's
* offset reach the input. The turn-on blank below covers only the kick at
* closing.
XCLR    AL  AL  A     VRECT sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58    $ sets AL below A, W/L against XCL sets the current at balance
XALS    AL  IB  VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ 0.1 uA through XCLR
XALI    B   IB  VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ matches XALS
XCL     VSS AL  B     VRECT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.52  ps=2.52    $ narrow, so B stays about 80 mV above A while the switch conducts
XCLA    VSS AL  A     VRECT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.52  ps=2.52    $ matches XCL

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
* A differential pair compares B with A, so the trip follows the balance of
* the two branches and not an lvt threshold. The tail is a resistor from
* VRECT, which bounds the pair current where a mirror to VRECT would have
* no headroom at start-up.
* The tail is cut while ACB is high, in the opposite half-cycle, and XCUP1
* and XCUP2 then hold C high in place of the idle pair. With B held low by
* XBLK, current into C runs back through XAMP and XAMPR into XMD, and a
* minimum-length pull-up drew about 2.9 uA there on average (tt, 1.9 V). The
* long stack passes a few tenths of a uA, which holds C about a threshold
* above A.
XTAIL   SV  ACB VRECT VRECT sky130_fd_pr__pfet_01v8     w=1    l=0.35 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58    $ regular Vt, off with ACB above VRECT, a few mV across when on
XRS1    SV    ST  VSS sky130_fd_pr__res_high_po w=0.35 l=44                                                        $ three units, about 123 kOhm, about 2.4 uA tail at tt
XRS2    ST    SY  VSS sky130_fd_pr__res_high_po w=0.35 l=44                                                        $ unit
XRS3    SY    SX  VSS sky130_fd_pr__res_high_po w=0.35 l=44                                                        $ unit
XAMP    C   B   SX    SX    sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.52  ps=2.52    $ shortest lvt, small gate load on B
XAMPR   DR  A   SX    SX    sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.52  ps=2.52    $ matches XAMP
XMD     DR  DR  VSS   VSS   sky130_fd_pr__nfet_01v8     w=1    l=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58    $ mirror input, DR near the trip level of C
XLOAD   C   DR  VSS   VSS   sky130_fd_pr__nfet_01v8     w=1    l=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58    $ matches XMD
XCUP1   CU  AC  VRECT VRECT sky130_fd_pr__pfet_01v8     w=0.42 l=15   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ regular Vt, off once AC nears VRECT, l = 15 as l = 20 fails the ss model check
XCUP2   C   AC  CU    VRECT sky130_fd_pr__pfet_01v8     w=0.42 l=15   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ second of the stack

* XBLK pulls B to ground while the opposite AC node is high, so C is high
* through the reverse half-cycle. Below about 0.8 V at ss 0 C the sinks are
* starved, B and A float together near VRECT minus a threshold, the pair
* carries no tail current and C sat low, which held the switch on.
XBLK    B   ACB VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ lvt, on from ACB near 0.55 V at ss 0 C

* Estimated wire load
CWIREA  A   VSS 2f
CWIREB  B   VSS 1f
CWIREC  C   VSS 1f
CWIREAL AL  VSS 1f
CWIREDR DR  VSS 1f
CWIRESX SX  VSS 1f
CWIRESV SV  VSS 1f
CWIRECU CU  VSS 1f

* ----------------------------------------------------------------------------
* Bias detect
* ----------------------------------------------------------------------------
* K is pulled up by a few nA taken from ITR, which bias_ref delivers on a
* line of its own, and pulled down by a 25 nA copy of IB. K therefore goes
* high and holds the switch off within about a microsecond once IB is lost.
XKN1    KP ITR KN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58               $ two in series, about a tenth of a trim DAC unit
XKN2    KN ITR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58              $ lower half of the stack
XKP1    KP KP VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ diode, long for a low gate load on KP
XKP2    K  KP VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ matches XKP1, pull-up of K
XKSINK  K IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58                 $ 25 nA, several times the pull-up
* K is held by only 25 nA, so it is buffered before it meets the NOR. Gate
* coupling from a rising D lifts an unbuffered K by more than 0.1 V.
XKB1P   KB K  VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
XKB1N   KB K  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ regular Vt and long, a slow K draws no crowbar
XKB2P   KK KB VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum, regular Vt as it is off while biased
XKB2N   KK KB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum

* ----------------------------------------------------------------------------
* Gate and one-pulse latch
* ----------------------------------------------------------------------------
* C moves slowly on turn-on, so it is squared up before it reaches D and the
* latch, which then see one clean edge each way.
XSQ1P   CB C  VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum, regular Vt as it is off while the switch is open
XSQ1N   CB C  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum
XSQ2P   CC CB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ drives the NOR input
XSQ2N   CC CB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum

* D = NOR(CC and Z, BLK, KK, ACB). Z is low for the blank after each closing, so
* CC cannot end the pulse there.
* ACB holds D low through the opposite half-cycle. The second-stage tail is
* off there, and below about 0.9 V at ff 70 C the pull-up on C lost to
* leakage, so the switch closed with AC low and held VRECT at 0.87 V.
XNDAP   DA ACB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ off with ACB high, on with ACB near VSS from the pair
XND1P   D1 CC DA VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ four in series, turn-on edge only, regular Vt as it is off while the switch is open
XNDZP   D1 Z  DA VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ holds D high through the blank, regular Vt as it is off outside it
XND2P   D2 BLK D1 VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ series stack
XND3P   D  KK D2 VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ series stack
XND1N   D  CC DZ VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.52 ps=2.52       $ turn-off edge, twice the width for the series XNDZN
XNDZN   DZ Z  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.52 ps=2.52       $ matches XND1N
XND2N   D  BLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum
XND3N   D  KK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum
XNDAN   D  ACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum, regular Vt for low leakage while AC is high

* One closing a half-cycle. W records that the switch has closed, and BLK
* blocks a second closing once the comparator has turned off after it. W is
* set from ED at the end of the blank, so a kick inside the blank cannot set
* BLK either. Both
* are dynamic nodes with no regeneration: set from the driver, cleared by
* ACB, which is high only in the opposite half-cycle, so set and clear never
* overlap. A cross-coupled latch in their place flipped inside one long time
* step under ngspice's own step control, because the discretized equations
* of a bistable node have two solutions. With regular-Vt set devices, W and
* BLK stayed within 10 mV of VSS between cycles at ff 70 C.
XWSET   W   ED  VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ regular Vt, an lvt device leaks W high within 0.2 us at ff 70 C
XWCLR   W   ACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ regular Vt, low leakage while off
XWIP    WB  W   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
XWIN    WB  W   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ regular Vt and long, W may sit mid-rail at power-up

* BLK sets once the switch has closed and the comparator is off again.
XBSET1  BS  WB  VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ regular Vt, low leakage while off
XBSET2  BLK CB  BS  VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ regular Vt, low leakage while off
XBCLR   BLK ACB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ regular Vt, low leakage while off

* Estimated wire load on the latch nodes
CWIREW   W    VSS 5f
CWIREWB  WB   VSS 2f
CWIREBK  BLK  VSS 5f
CWIREDZ  DZ   VSS 1f
CWIREDA  DA   VSS 1f

* ----------------------------------------------------------------------------
* Turn-on blank
* ----------------------------------------------------------------------------
* ED follows F inverted, delayed on its falling edge only. At closing EN
* falls into the MIM capacitor through XBDS, a copy of the IB diode, so the
* blank is set by a bias current and not by the overdrive of a starved
* device. A regular-Vt PMOS starved from VRECT gave only 10 ns at ff 70 C
* and 1.9 V and 20 ns at tt and 1.6 V. EN, EB and ED return within a few ns
* of turn-off. Z is low from closing until ED falls. The chain draws current
* only on its edges.
XBD1P   EN  F   VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ fast reset at turn-off, regular Vt as it is off while the switch is on
XBD1N   EN  F   ES  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum, switch of the starved fall
XBDS    ES  IB  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16                   $ matches XBIAS, 1 uA into the capacitor
XBDC    EN  VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                                               $ about 20 fF, sets the blank with XBDS
XBD2P   EB  EN  VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ long, EN moves slowly and draws a crowbar
XBD2N   EB  EN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ long for the same reason
XBD3P   ED  EB  VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum
XBD3N   ED  EB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum
XZP1    Z   F   VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum, Z = NAND(F, ED)
XZP2    Z   ED  VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum
XZN1    Z   F   ZN  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum, Z falls one gate after F rises
XZN2    ZN  ED  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum

CWIREEN  EN   VSS 2f
CWIREES  ES   VSS 1f
CWIREEB  EB   VSS 2f
CWIREED  ED   VSS 3f
CWIREZ   Z    VSS 3f
CWIREZN  ZN   VSS 1f

* ----------------------------------------------------------------------------
* Gate driver
* ----------------------------------------------------------------------------
* PMOS devices that are off while the switch is open are regular Vt. An lvt
* device of the same size leaks 0.2 to 0.7 uA at ff 70 C.
XDR1P   E  D  VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ taper about 3
XDR1N   E  D  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58          $ taper about 3
XDR2P   F  E  VRECT VRECT sky130_fd_pr__pfet_01v8 w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58              $ taper about 3, regular Vt as it is off while the switch is open
XDR2N   F  E  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58          $ fast F fall for turn-off
XDR3P   G  F  VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58         $ 0.15 pF switch gate in about 1 ns
XDR3N   G  F  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ turn-on edge, less critical

* ----------------------------------------------------------------------------
* Test output
* ----------------------------------------------------------------------------
* GT is open drain and low while the switch is on. It is pulled up only by
* the tester, so the pad route draws nothing from VRECT in operation.
XGT     GT F  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ about 0.1 V low into a 10 kOhm pull-up, regular Vt for low leakage

.ends comp
