* ============================================================================
* bias_ref.spice      Self-biased reference, bias currents and power-good
* ============================================================================

.subckt bias_ref VRECT VREF IB1 IB2 ITR1 ITR2 IBO IBC PG VSS

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------
XMN1   NBN   NBN   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=1     l=2    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ unit, weak inversion at 0.13 uA
XMN2   NBP   NBN   NBS   VSS   sky130_fd_pr__nfet_01v8_lvt w=8     l=2    nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ K = 8 sets the PTAT drop on RB
XMP1   NBN   NBP   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1     l=2    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ low Vt keeps the loop alive at 0.9 V
XMP2   NBP   NBP   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1     l=2    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matches XMP1
XRB1   NBS   NB1   VSS         sky130_fd_pr__res_high_po   w=0.35  l=150                                             $ five units, 0.75 MOhm
XRB2   NB1   NB2   VSS         sky130_fd_pr__res_high_po   w=0.35  l=150                                             $ unit
XRB3   NB2   NB3   VSS         sky130_fd_pr__res_high_po   w=0.35  l=150                                             $ unit
XRB4   NB3   NB4   VSS         sky130_fd_pr__res_high_po   w=0.35  l=150                                             $ unit
XRB5   NB4   VSS   VSS         sky130_fd_pr__res_high_po   w=0.35  l=150                                             $ unit

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* The pull-up stack keeps its gates on NBN, so once the reference runs it
* passes only a few tens of nA against XSN. Do not use l = 20 here, because
* the ss model of that pfet_01v8 bin fails its parameter check (Pclm < 0).
XSP1   SU1   NBN   VRECT VRECT sky130_fd_pr__pfet_01v8     w=0.42  l=15   nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak pull-up, stack of four
XSP2   SU2   NBN   SU1   VRECT sky130_fd_pr__pfet_01v8     w=0.42  l=15   nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ stack
XSP3   SU3   NBN   SU2   VRECT sky130_fd_pr__pfet_01v8     w=0.42  l=15   nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ stack
XSP4   SU    NBN   SU3   VRECT sky130_fd_pr__pfet_01v8     w=0.42  l=15   nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ stack
XSN    SU    NBN   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=1     l=2    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ reference copy, overrides the pull-up
XSI    NBP   SU    VSS   VSS   sky130_fd_pr__nfet_01v8     w=1     l=1    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ injector, regular Vt stays off at SU = 30 mV

* ----------------------------------------------------------------------------
* VREF-to-current converter
* ----------------------------------------------------------------------------
* R_REF is seventeen series units of the resistor that makes the comparator
* input resistors (res_high_po, w = 0.69 um, l = 187 um, about 88 kOhm), so
* the trim step is VREF times a count ratio and holds over corners.
XAT    ATL   NBN   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=1     l=2    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ reference copy, tail
XAP    PBR   VREF  ATL   VSS   sky130_fd_pr__nfet_01v8_lvt w=4     l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ low Vt works down to VREF = 0.45 V
XAN    ADN   VX    ATL   VSS   sky130_fd_pr__nfet_01v8_lvt w=4     l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matches XAP
XAL1   ADN   ADN   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1     l=2    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ mirror load
XAL2   PBR   ADN   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1     l=2    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ mirror load
XCC    PBR   NCZ               sky130_fd_pr__cap_mim_m3_1  w=11    l=11                                              $ Miller cap, 0.25 pF
XRZ    NCZ   VX    VSS         sky130_fd_pr__res_high_po   w=0.69  l=1060                                            $ about 500 kOhm, zero in the left half-plane near the crossover
XPP1   VX    PBR   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2     l=8    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 0.2 uA unit of every output mirror, large for matching
XPP2   VX    PBR   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2     l=8    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ second unit, 0.4 uA in R_REF
XRR1   VX    NR1   VSS         sky130_fd_pr__res_high_po   w=0.69  l=187                                             $ R_REF, 1.5 MOhm
XRR2   NR1   NR2   VSS         sky130_fd_pr__res_high_po   w=0.69  l=187                                             $ unit
XRR3   NR2   NR3   VSS         sky130_fd_pr__res_high_po   w=0.69  l=187                                             $ unit
XRR4   NR3   NR4   VSS         sky130_fd_pr__res_high_po   w=0.69  l=187                                             $ unit
XRR5   NR4   NR5   VSS         sky130_fd_pr__res_high_po   w=0.69  l=187                                             $ unit
XRR6   NR5   NR6   VSS         sky130_fd_pr__res_high_po   w=0.69  l=187                                             $ unit
XRR7   NR6   NR7   VSS         sky130_fd_pr__res_high_po   w=0.69  l=187                                             $ unit
XRR8   NR7   NR8   VSS         sky130_fd_pr__res_high_po   w=0.69  l=187                                             $ unit
XRR9   NR8   NR9   VSS         sky130_fd_pr__res_high_po   w=0.69  l=187                                             $ unit
XRR10  NR9   NR10  VSS         sky130_fd_pr__res_high_po   w=0.69  l=187                                             $ unit
XRR11  NR10  NR11  VSS         sky130_fd_pr__res_high_po   w=0.69  l=187                                             $ unit
XRR12  NR11  NR12  VSS         sky130_fd_pr__res_high_po   w=0.69  l=187                                             $ unit
XRR13  NR12  NR13  VSS         sky130_fd_pr__res_high_po   w=0.69  l=187                                             $ unit
XRR14  NR13  NR14  VSS         sky130_fd_pr__res_high_po   w=0.69  l=187                                             $ unit
XRR15  NR14  NR15  VSS         sky130_fd_pr__res_high_po   w=0.69  l=187                                             $ unit
XRR16  NR15  NR16  VSS         sky130_fd_pr__res_high_po   w=0.69  l=187                                             $ unit
XRR17  NR16  VSS   VSS         sky130_fd_pr__res_high_po   w=0.69  l=187                                             $ unit

* ----------------------------------------------------------------------------
* Output mirrors
* ----------------------------------------------------------------------------
XB11   IB1   PBR   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2     l=8    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ five units, 1.0 uA
XB12   IB1   PBR   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2     l=8    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XB13   IB1   PBR   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2     l=8    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XB14   IB1   PBR   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2     l=8    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XB15   IB1   PBR   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2     l=8    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XB21   IB2   PBR   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2     l=8    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ five units, 1.0 uA
XB22   IB2   PBR   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2     l=8    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XB23   IB2   PBR   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2     l=8    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XB24   IB2   PBR   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2     l=8    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
XB25   IB2   PBR   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2     l=8    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ unit
* Each ITR output is two parallel pairs in series, the unit's W/L at four
* times its area, because its mismatch to XPP1 and XPP2 sets the trim step
* of one comparator. The stack gives about 6 % less than a single unit.
XT1A   PT1   PBR   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2     l=8    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ one unit as four devices, 0.19 uA
XT1B   PT1   PBR   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2     l=8    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ upper pair
XT1C   ITR1  PBR   PT1   VRECT sky130_fd_pr__pfet_01v8_lvt w=2     l=8    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ lower pair
XT1D   ITR1  PBR   PT1   VRECT sky130_fd_pr__pfet_01v8_lvt w=2     l=8    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ lower pair
XT2A   PT2   PBR   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2     l=8    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ one unit as four devices, 0.19 uA
XT2B   PT2   PBR   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2     l=8    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ upper pair
XT2C   ITR2  PBR   PT2   VRECT sky130_fd_pr__pfet_01v8_lvt w=2     l=8    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ lower pair
XT2D   ITR2  PBR   PT2   VRECT sky130_fd_pr__pfet_01v8_lvt w=2     l=8    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ lower pair
XOP    NBO   PBR   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2     l=8    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ one unit feeds the IBO mirror
XON1   NBO   NBO   VSS   VSS   sky130_fd_pr__nfet_01v8     w=1     l=8    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 0.1 uA unit, long against DIBL
XON2   NBO   NBO   VSS   VSS   sky130_fd_pr__nfet_01v8     w=1     l=8    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ second diode unit
XIO1   IBO   NBO   VSS   VSS   sky130_fd_pr__nfet_01v8     w=1     l=8    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ five units, 0.5 uA
XIO2   IBO   NBO   VSS   VSS   sky130_fd_pr__nfet_01v8     w=1     l=8    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ unit
XIO3   IBO   NBO   VSS   VSS   sky130_fd_pr__nfet_01v8     w=1     l=8    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ unit
XIO4   IBO   NBO   VSS   VSS   sky130_fd_pr__nfet_01v8     w=1     l=8    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ unit
XIO5   IBO   NBO   VSS   VSS   sky130_fd_pr__nfet_01v8     w=1     l=8    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ unit
XIC1   IBC   NBO   VSS   VSS   sky130_fd_pr__nfet_01v8     w=1     l=8    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ clamp bias, two units and a half, 0.25 uA
XIC2   IBC   NBO   VSS   VSS   sky130_fd_pr__nfet_01v8     w=1     l=8    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ unit
XIC3   IBC   NBO   NIC   VSS   sky130_fd_pr__nfet_01v8     w=1     l=8    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked pair, half a unit
XIC4   NIC   NBO   VSS   VSS   sky130_fd_pr__nfet_01v8     w=1     l=8    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ stacked pair, half a unit

* ----------------------------------------------------------------------------
* Power-good divider
* ----------------------------------------------------------------------------
* Fourteen equal units with the tap six units up, so PG rises at
* VREF * 14/6 = 1.400 V. XHY shorts the top unit while PG is high, which
* moves the falling trip to VREF * 13/6 = 1.300 V. The rise sits below the
* 1.444 V that the passive path reaches at ss 0 C with the comparators idle.
XRD1   VRECT ND1   VSS         sky130_fd_pr__res_high_po   w=0.35  l=500                                             $ 0.5 MOhm units, about 0.26 uA at 1.8 V
XRD2   ND1   ND2   VSS         sky130_fd_pr__res_high_po   w=0.35  l=500                                             $ unit
XRD3   ND2   ND3   VSS         sky130_fd_pr__res_high_po   w=0.35  l=500                                             $ unit
XRD4   ND3   ND4   VSS         sky130_fd_pr__res_high_po   w=0.35  l=500                                             $ unit
XRD5   ND4   ND5   VSS         sky130_fd_pr__res_high_po   w=0.35  l=500                                             $ unit
XRD6   ND5   ND6   VSS         sky130_fd_pr__res_high_po   w=0.35  l=500                                             $ unit
XRD7   ND6   ND7   VSS         sky130_fd_pr__res_high_po   w=0.35  l=500                                             $ unit
XRD8   ND7   VDIV  VSS         sky130_fd_pr__res_high_po   w=0.35  l=500                                             $ unit
XRD9   VDIV  ND9   VSS         sky130_fd_pr__res_high_po   w=0.35  l=500                                             $ unit
XRD10  ND9   ND10  VSS         sky130_fd_pr__res_high_po   w=0.35  l=500                                             $ unit
XRD11  ND10  ND11  VSS         sky130_fd_pr__res_high_po   w=0.35  l=500                                             $ unit
XRD12  ND11  ND12  VSS         sky130_fd_pr__res_high_po   w=0.35  l=500                                             $ unit
XRD13  ND12  ND13  VSS         sky130_fd_pr__res_high_po   w=0.35  l=500                                             $ unit
XRD14  ND13  VSS   VSS         sky130_fd_pr__res_high_po   w=0.35  l=500                                             $ unit
XHY    ND1   PGB   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1     l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ kOhm switch across a 0.5 MOhm unit

* ----------------------------------------------------------------------------
* Power-good comparator
* ----------------------------------------------------------------------------
XCT    CTL   NBN   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=1     l=2    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ reference copy, tail
XC1    CDN   VREF  CTL   VSS   sky130_fd_pr__nfet_01v8_lvt w=2     l=2    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ low Vt for 0.6 V inputs
XC2    CO    VDIV  CTL   VSS   sky130_fd_pr__nfet_01v8_lvt w=2     l=2    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ matches XC1
XCL1   CDN   CDN   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1     l=2    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ mirror load
XCL2   CO    CDN   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1     l=2    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ mirror load
XC3    C2    CO    VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2     l=2    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ twice the load, balances XC4
XC4    C2    NBN   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=1     l=2    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ reference copy, second-stage sink

* ----------------------------------------------------------------------------
* Power-good logic
* ----------------------------------------------------------------------------
* PG = C2 and not SU, so PG stays low until the start-up has released.
* The pull-ups are regular-Vt and PG carries 50 fF to VSS, which hold it
* low while VRECT is still below the device thresholds.
XIP1   C2B   C2    VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42  l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long, limits crowbar on slow C2
XIN1   C2B   C2    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long, limits crowbar on slow C2
XNP1   NRM   SU    VRECT VRECT sky130_fd_pr__pfet_01v8     w=0.84  l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ series pair at twice the width
XNP2   PG    C2B   NRM   VRECT sky130_fd_pr__pfet_01v8     w=0.84  l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ series pair at twice the width
XNN1   PG    SU    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic
XNN2   PG    C2B   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic
XCPG   PG    VSS               sky130_fd_pr__cap_mim_m3_1  w=5     l=5                                               $ 50 fF, outweighs the coupling to VRECT
XIP2   PGB   PG    VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic
XIN2   PGB   PG    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic

* ----------------------------------------------------------------------------
* Wire loads, estimated
* ----------------------------------------------------------------------------
Cw_nbn      NBN    VSS 15f
Cw_nbp      NBP    VSS 10f
Cw_pbr      PBR    VSS 25f
Cw_nbo      NBO    VSS 15f
Cw_vx       VX     VSS 5f
Cw_ncz      NCZ    VSS 2f
Cw_pt1      PT1    VSS 2f
Cw_pt2      PT2    VSS 2f
Cw_su       SU     VSS 5f

.ends bias_ref
