* ============================================================================
* comp.spice          Common-gate comparator with trim and one-pulse latch
* ============================================================================

.subckt comp AC ACB VRECT G IB ITR T0 T1 T2 T3 T4 VSS

* ----------------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------------
XBIAS   IB  IB  VSS VSS sky130_fd_pr__nfet_01v8     w=2    l=2    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58    $ same as the IB load of bias_ref, 1 uA
XSINKR  A   IB  VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58    $ 0.5 uA, reference branch
XSINKI  B   IB  VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58    $ 0.5 uA, matches XSINKR

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------
* The input resistors sit in trim_dac with the code units they set a step
* for. Each input device carries a cascode on the same gate. It pins the drain of
* the lower device to A, so a shift of SR by the trim cannot reach the trip
* point through the drain voltage of XINPUT.
XINREF  XR  A   SR  SR  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58    $ long for matching, shares its well with XCASR
XCASR   A   A   XR  SR  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58    $ cascode, six times the W/L of XINREF
XINPUT  XI  A   SI  SI  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58    $ matches XINREF
XCASI   B   A   XI  SI  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58    $ matches XCASR
XTRIM   ITR T0  T1  T2  T3  T4  AC  VRECT SI SR VSS trim_dac

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
XAMP    C   B   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ narrow lvt, trips with B about 0.7 V below VRECT
XLOAD   C   IB  VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58    $ 0.5 uA

* The feedback sink pulls B further down once C starts to rise, which speeds
* up turn-off and adds turn-on hysteresis only.
XFBK    B   C   FB  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum, switch only
XFBKS   FB  IB  VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=2    nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58    $ 0.25 uA limit on the feedback

* ----------------------------------------------------------------------------
* Bias detect
* ----------------------------------------------------------------------------
* K is pulled up only by the leakage of XLEAK and pulled down by a 25 nA copy
* of IB, so K goes high and holds the switch off while IB is missing.
XLEAK   K   VRECT VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ leaks about 1 pA cold, well under 25 nA at ff 70 C
XKSINK  K   IB  VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=20   nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58    $ 25 nA, far above the leakage
* K is held by only 25 nA, so it is buffered before it meets the gate of D.
* Gate coupling from a rising D lifts an unbuffered K by more than 0.1 V.
XKB1P   KB  K   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
XKB1N   KB  K   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ regular Vt and long, a slow K draws no crowbar
XKB2P   KK  KB  VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
XKB2N   KK  KB  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum, regular Vt for leakage

* ----------------------------------------------------------------------------
* Squaring of C
* ----------------------------------------------------------------------------
* C moves slowly on turn-on, so it is squared up before it reaches the gate
* of D.
XSQ1P   CB  C   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
XSQ1N   CB  C   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum
XSQ2P   CC  CB  VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29  as=0.29   pd=2.58   ps=2.58    $ drives the turn-off input of D
XSQ2N   CC  CB  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum

* ----------------------------------------------------------------------------
* One-pulse latch
* ----------------------------------------------------------------------------
* Q is the armed state of a NAND latch. S (low while ACB is high) sets it and
* a low G, the closed switch, clears it. Both inputs are static levels that
* never overlap in operation, and neither is overdriven, so no ratio decides.
* ACB is a slow sine, so its inverter is long to keep the crowbar current low.
XSETP   S   ACB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ long, crowbar below 0.2 uA
XSETN   S   ACB VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ long, sets once ACB passes about 0.7 V
CWIRES  S   VSS 2f

* Q = NAND(S, QB)
XQ1P    Q   S   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
XQ2P    Q   QB  VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
XQ1N    Q   S   Q1  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum
XQ2N    Q1  QB  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum

* QB = NAND(G, Q)
XQB1P   QB  G   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
XQB2P   QB  Q   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
XQB1N   QB  G   QB1 VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum
XQB2N   QB1 Q   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum

* EB = NOR(Q, F) blocks D once the latch is cleared and the switch is open.
* F holds EB low for the whole closed time, and F is high well before G falls
* and clears Q, so the clear cannot reach D while the switch is closed.
XNE1P   E1  Q   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
XNE2P   EB  F   E1  VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum
XNE1N   EB  Q   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum
XNE2N   EB  F   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum

* M = NAND(F, Q) is low from the rise of F until Q is cleared. It masks the
* turn-off input of D for that time, so every closed pulse lasts until the
* latch has taken it, and a comparator that flips back early cannot close
* the switch a second time.
XM1P    M   F   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
XM2P    M   Q   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
XM1N    M   F   M1  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum
XM2N    M1  Q   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum

* D = NOT(CC.M + EB + KK), high closes the switch
XD1P    D1  CC  VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29  as=0.29   pd=2.58   ps=2.58    $ turn-on edge only
XD2P    D1  M   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29  as=0.29   pd=2.58   ps=2.58    $ parallel to XD1P
XD3P    D2  EB  D1  VRECT sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58    $ series stack
XD4P    D   KK  D2  VRECT sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58    $ series stack
XD1N    D   CC  D3  VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ turn-off edge, twice the width for the stack
XD2N    D3  M   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ series with XD1N
XD3N    D   EB  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum
XD4N    D   KK  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum

* The state nodes carry 130 fF each, so Q takes about 10 ns to clear. A
* simulation step much longer than that can still land the latch in its
* cleared state without the switch ever closing, so decks that hold the
* comparator keep a 1 ns step cap and trtol = 1.
XCQ     Q   VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8                                                                   $ 130 fF, 230 fC swing
XCQB    QB  VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8                                                                   $ matches XCQ

* Estimated wire load on the latch nodes
CWIREQ  Q   VSS 3f
CWIREQB QB  VSS 3f
CWIREM  M   VSS 2f
CWIREEB EB  VSS 2f
CWIRED  D   VSS 3f

* ----------------------------------------------------------------------------
* Gate driver
* ----------------------------------------------------------------------------
* The NMOS devices that are off while the switch is open (most of the cycle)
* are regular Vt, because the lvt ones leak at ff 70 C.
XDR1P   E   D   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1 ad=0.29  as=0.29   pd=2.58   ps=2.58    $ taper about 3
XDR1N   E   D   VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58    $ regular Vt, off while open
XDR2P   F   E   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=3    l=1    nf=1 ad=0.87  as=0.87   pd=6.58   ps=6.58    $ long, off while open, turn-on edge only
XDR2N   F   E   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58    $ fast F fall for turn-off
XDR3P   G   F   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=10   l=0.35 nf=1 ad=2.9   as=2.9    pd=20.58  ps=20.58   $ 0.3 pF switch gate in about 2 ns
XDR3N   G   F   VSS VSS sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58    $ regular Vt, off while open

.ends comp
