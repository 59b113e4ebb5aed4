Horvel LDO output noise testbench
* ============================================================================
* ldo_noise.sp        LDO output noise at no load and 100 uA
* ============================================================================
.include ../spice/ldo.spice

* ----------------------------------------------------------------------------
* Two LDO copies, no load and 100 uA
* ----------------------------------------------------------------------------
* Each copy has its own reference, so the reference's own noise reaches VOUT
* through IBO as in the macro. The host reference is a quiet source behind
* 10 kOhm, and that resistor's noise is counted.
VRECT0  rect0  0      {vdd}
VREF0   ref0   0      {vref} ac 1
RREF0   ref0   vref0  10k
XREF0   rect0  vref0 ib1_0 ib2_0 itr1_0 itr2_0 ibo0 ibc0 pg0 0 bias_ref
XLB0a   ib1_0  ib1_0  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLB0b   ib2_0  ib2_0  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLT0a   itr1_0 itr1_0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLT0b   itr2_0 itr2_0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLC0    ibc0   ibc0   rect0 rect0 sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDO0   rect0  out0   vref0  ibo0  pg0   0  ldo

VRECT1  rect1  0      {vdd}
VREF1   ref1   0      {vref} ac 1
RREF1   ref1   vref1  10k
XREF1   rect1  vref1 ib1_1 ib2_1 itr1_1 itr2_1 ibo1 ibc1 pg1 0 bias_ref
XLB1a   ib1_1  ib1_1  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLB1b   ib2_1  ib2_1  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLT1a   itr1_1 itr1_1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLT1b   itr2_1 itr2_1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLC1    ibc1   ibc1   rect1 rect1 sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDO1   rect1  out1   vref1  ibo1  pg1   0  ldo
RLOAD1  out1   0      12k

.control
set num_threads=1
set noaskquit

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let vout0 = v(out0)
let vout1 = v(out1)
echo "diag: vout at no load $&vout0 V, at 100 uA $&vout1 V"

* ----------------------------------------------------------------------------
* Output noise, two bands a load
* ----------------------------------------------------------------------------
* Each run leaves two plots, the spectrum in V/rtHz and the total in V rms,
* named noise1 to noise8 in this order. 20 points a decade from 10 Hz put
* 1 kHz and 10 kHz at indices 40 and 60.
noise v(out0) vref0 dec 20 10 100k
noise v(out0) vref0 dec 20 10 1meg
noise v(out1) vref1 dec 20 10 100k
noise v(out1) vref1 dec 20 10 1meg

let freq_1k = noise1.frequency[40]
let freq_10k = noise1.frequency[60]
echo "diag: spectrum points at $&freq_1k and $&freq_10k Hz"

let dens0_1k = noise1.onoise_spectrum[40]
let dens0_10k = noise1.onoise_spectrum[60]
let band0_low = noise2.onoise_total
let band0_high = noise4.onoise_total
let dens1_1k = noise5.onoise_spectrum[40]
let dens1_10k = noise5.onoise_spectrum[60]
let band1_low = noise6.onoise_total
let band1_high = noise8.onoise_total
echo "load 0 uA: density $&dens0_1k V/rtHz at 1 kHz, $&dens0_10k V/rtHz at 10 kHz"
echo "load 0 uA: output noise $&band0_low V rms from 10 Hz to 100 kHz, $&band0_high V rms to 1 MHz"
echo "load 100 uA: density $&dens1_1k V/rtHz at 1 kHz, $&dens1_10k V/rtHz at 10 kHz"
echo "load 100 uA: output noise $&band1_low V rms from 10 Hz to 100 kHz, $&band1_high V rms to 1 MHz"

set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata ldo_noise.txt noise3.onoise_spectrum noise7.onoise_spectrum
quit
.endc

.end
