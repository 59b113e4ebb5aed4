Horvel LDO testbench
* ============================================================================
* ldo.sp              LDO output voltage and loop phase margin
* ============================================================================
.include ../spice/ldo.spice

* ----------------------------------------------------------------------------
* Four LDO copies, one per load (0, 1, 10 and 100 uA)
* ----------------------------------------------------------------------------
* Each copy has its own supply, reference and bias_ref so that the loads and the
* loop injections cannot couple between copies.
VRECT0  rect0  0      {vdd}
VREF0   ref0   0      {vref}
RREF0   ref0   vref0  10k
XREF0   rect0  vref0 ib1_0 ib2_0 itr1_0 itr2_0 ibo0 ibc0 pg0 0 bias_ref
XLB0a   ib1_0  ib1_0  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLB0b   ib2_0  ib2_0  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLT0a   itr1_0 itr1_0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLT0b   itr2_0 itr2_0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLC0    ibc0   ibc0   rect0 rect0 sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDO0   rect0  out0   vref0  ibo0  pg0   0  ldo

VRECT1  rect1  0      {vdd}
VREF1   ref1   0      {vref}
RREF1   ref1   vref1  10k
XREF1   rect1  vref1 ib1_1 ib2_1 itr1_1 itr2_1 ibo1 ibc1 pg1 0 bias_ref
XLB1a   ib1_1  ib1_1  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLB1b   ib2_1  ib2_1  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLT1a   itr1_1 itr1_1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLT1b   itr2_1 itr2_1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLC1    ibc1   ibc1   rect1 rect1 sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDO1   rect1  out1   vref1  ibo1  pg1   0  ldo
RLOAD1  out1   0      1.2meg

VRECT2  rect2  0      {vdd}
VREF2   ref2   0      {vref}
RREF2   ref2   vref2  10k
XREF2   rect2  vref2 ib1_2 ib2_2 itr1_2 itr2_2 ibo2 ibc2 pg2 0 bias_ref
XLB2a   ib1_2  ib1_2  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLB2b   ib2_2  ib2_2  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLT2a   itr1_2 itr1_2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLT2b   itr2_2 itr2_2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLC2    ibc2   ibc2   rect2 rect2 sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDO2   rect2  out2   vref2  ibo2  pg2   0  ldo
RLOAD2  out2   0      120k

VRECT3  rect3  0      {vdd}
VREF3   ref3   0      {vref}
RREF3   ref3   vref3  10k
XREF3   rect3  vref3 ib1_3 ib2_3 itr1_3 itr2_3 ibo3 ibc3 pg3 0 bias_ref
XLB3a   ib1_3  ib1_3  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLB3b   ib2_3  ib2_3  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLT3a   itr1_3 itr1_3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLT3b   itr2_3 itr2_3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLC3    ibc3   ibc3   rect3 rect3 sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDO3   rect3  out3   vref3  ibo3  pg3   0  ldo
RLOAD3  out3   0      12k

* ----------------------------------------------------------------------------
* Loop break at the feedback node
* ----------------------------------------------------------------------------
* The capacitors are negligible during the transient and are raised to 1 F
* before the AC run. FB then follows the injection, and the divider returns
* VOUT/2 as the open-circuit return voltage of the broken loop.
VINJ0   inj0   0      dc 0 ac 1
CBRK0   inj0   xldo0.fb  1e-18
VINJ1   inj1   0      dc 0 ac 1
CBRK1   inj1   xldo1.fb  1e-18
VINJ2   inj2   0      dc 0 ac 1
CBRK2   inj2   xldo2.fb  1e-18
VINJ3   inj3   0      dc 0 ac 1
CBRK3   inj3   xldo3.fb  1e-18

.control
set num_threads=1
set noaskquit

* ----------------------------------------------------------------------------
* DC output from a settled transient
* ----------------------------------------------------------------------------
* The transient starts from the operating point. A step between the first and
* the last sample would expose a false operating point.
save v(out0) v(out1) v(out2) v(out3) i(vrect0)
tran 1u 300u
set tranplot = $curplot
let last = length(time) - 1
let vout = vector(4)
let drift = vector(4)
let vout[0] = v(out0)[last]
let vout[1] = v(out1)[last]
let vout[2] = v(out2)[last]
let vout[3] = v(out3)[last]
let drift[0] = v(out0)[last] - v(out0)[0]
let drift[1] = v(out1)[last] - v(out1)[0]
let drift[2] = v(out2)[last] - v(out2)[0]
let drift[3] = v(out3)[last] - v(out3)[0]
let iq = -i(vrect0)[last]
let load_ua = vector(4)
let load_ua[1] = 1
let load_ua[2] = 10
let load_ua[3] = 100
echo "diag: quiescent current at no load (A): $&iq"

* ----------------------------------------------------------------------------
* Loop gain
* ----------------------------------------------------------------------------
alter cbrk0 1
alter cbrk1 1
alter cbrk2 1
alter cbrk3 1
save v(out0) v(out1) v(out2) v(out3) v(xldo0.fb) v(xldo1.fb) v(xldo2.fb) v(xldo3.fb)
ac dec 40 1 100meg

let gain0 = -0.5 * v(out0) / v(xldo0.fb)
let gain1 = -0.5 * v(out1) / v(xldo1.fb)
let gain2 = -0.5 * v(out2) / v(xldo2.fb)
let gain3 = -0.5 * v(out3) / v(xldo3.fb)
let gain0_re = real(gain0)
let gain0_im = imag(gain0)
let gain1_re = real(gain1)
let gain1_im = imag(gain1)
let gain2_re = real(gain2)
let gain2_im = imag(gain2)
let gain3_re = real(gain3)
let gain3_im = imag(gain3)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ldo_loop.txt gain0_re gain0_im gain1_re gain1_im gain2_re gain2_im gain3_re gain3_im

* ----------------------------------------------------------------------------
* Results
* ----------------------------------------------------------------------------
let load = 0
while load < 4
  let show_load = {$tranplot}.load_ua[load]
  let show_vout = {$tranplot}.vout[load]
  let show_drift = {$tranplot}.drift[load]
  echo "diag: load $&show_load uA: vout $&show_vout V, transient drift $&show_drift V"
  let load = load + 1
end

let vout_min_v = vecmin({$tranplot}.vout)
let vout_max_v = vecmax({$tranplot}.vout)
echo "vout_min_v = $&vout_min_v"
echo "vout_max_v = $&vout_max_v"
quit
.endc

.end
