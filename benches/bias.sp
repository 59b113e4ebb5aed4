Horvel bias_ref start-up testbench

* ============================================================================
* bias.sp             Start-up time of bias_ref on fast and slow ramps
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and host reference
* ----------------------------------------------------------------------------
.param tramp = 1u
Vramp  vsrc   0      PWL(0 0 {tramp} {vdd})
Rsrc   vsrc   vrect  10
Bhost  vhost  0      V = min({vref}, v(vrect)/2)
Rhost  vhost  vref   10k

* ----------------------------------------------------------------------------
* Cell under test
* ----------------------------------------------------------------------------
Xdut   vrect vref ib1 ib2 itr1 itr2 ibo ibc pg 0 bias_ref

* ----------------------------------------------------------------------------
* Next-stage loads
* ----------------------------------------------------------------------------
Vib1   ib1    nib1   0
Vib2   ib2    nib2   0
Vitr1  itr1   nitr1  0
Vitr2  itr2   nitr2  0
Vibo   nibo   ibo    0
Xlib1  nib1   nib1   0     0     sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlib2  nib2   nib2   0     0     sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlitr1 nitr1  nitr1  0     0     sky130_fd_pr__nfet_01v8     w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlitr2 nitr2  nitr2  0     0     sky130_fd_pr__nfet_01v8     w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlibo  nibo   nibo   vrect vrect sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlibc  ibc    ibc    vrect vrect sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Copy released from the zero-current state
* ----------------------------------------------------------------------------
* VRECT is up from the start and the operating point holds NBN at VSS and
* NBP at VRECT, the zero-current state of the beta multiplier. A noiseless
* transient leaves it only through the start-up circuit, while both ramps
* above are kicked out of it by coupling.
Vheld  rheld  0      {vdd}
Bhostz vhostz 0      V = min({vref}, v(rheld)/2)
Rhostz vhostz vrefz  10k
Xheld  rheld  vrefz zb1 zb2 ztr1 ztr2 zbo zbc zpg 0 bias_ref
Vzb1   zb1    nzb1   0
Vztr1  ztr1   nztr1  0
Vzbo   nzbo   zbo    0
Xlzb1  nzb1   nzb1   0     0     sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlzb2  zb2    zb2    0     0     sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlztr1 nztr1  nztr1  0     0     sky130_fd_pr__nfet_01v8     w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlztr2 ztr2   ztr2   0     0     sky130_fd_pr__nfet_01v8     w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlzbo  nzbo   nzbo   rheld rheld sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlzbc  zbc    zbc    rheld rheld sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ic v(xheld.nbn)=0 v(xheld.nbp)={vdd}

* ----------------------------------------------------------------------------
* Converter loop copies at 1.6 and 1.9 V
* ----------------------------------------------------------------------------
* The VREF-to-current converter is a unity-gain follower from VREF to VX,
* so its loop gain is T = H / (1 - H) with H = v(vx) / v(vref). The VREF
* input enters through XAP and skips the mirror, whose pole lies far above
* the crossover. Breaking the loop at the XAN gate would need a pin that
* the cell does not have.
Vac0   rac0   0      1.6
Vhac0  hac0   0      dc {vref} ac 1
Rhac0  hac0   vrac0  10k
Xac0   rac0  vrac0 ab1_0 ab2_0 atr1_0 atr2_0 abo0 abc0 apg0 0 bias_ref
Xla1_0 ab1_0  ab1_0  0     0     sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xla2_0 ab2_0  ab2_0  0     0     sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlt1_0 atr1_0 atr1_0 0     0     sky130_fd_pr__nfet_01v8     w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlt2_0 atr2_0 atr2_0 0     0     sky130_fd_pr__nfet_01v8     w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlo_0  abo0   abo0   rac0  rac0  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlc_0  abc0   abc0   rac0  rac0  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Vac1   rac1   0      1.9
Vhac1  hac1   0      dc {vref} ac 1
Rhac1  hac1   vrac1  10k
Xac1   rac1  vrac1 ab1_1 ab2_1 atr1_1 atr2_1 abo1 abc1 apg1 0 bias_ref
Xla1_1 ab1_1  ab1_1  0     0     sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xla2_1 ab2_1  ab2_1  0     0     sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlt1_1 atr1_1 atr1_1 0     0     sky130_fd_pr__nfet_01v8     w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlt2_1 atr2_1 atr2_1 0     0     sky130_fd_pr__nfet_01v8     w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlo_1  abo1   abo1   rac1  rac1  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlc_1  abc1   abc1   rac1  rac1  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Simulator options
* ----------------------------------------------------------------------------
* Gear integration avoids trapezoidal ringing on the lightly loaded logic
* nodes, which otherwise shows up as a false supply current.
.option method=gear noinit

* ----------------------------------------------------------------------------
* Ramps and start-up time
* ----------------------------------------------------------------------------
* The start-up time runs from VRECT = 1.5 V (or the ramp end, if later)
* to the last sample where IB1, ITR1 or IBO is outside 5 % of its final
* value or PG is below VRECT/2. Each run lasts well past the 30 us limit.
* A reference that has not started by the end (PG low, or IB1, ITR1 or IBO
* below half of 1.0, 0.2 and 0.5 uA) prints no figure for any case, so the
* deck fails instead of reading the run length as a start-up time. The
* released copy is read from the run of the 1 us ramp, from time zero.
.control
set num_threads=1
save v(vrect) v(pg) i(Vib1) i(Vitr1) i(Vibo) v(rheld) v(zpg) i(Vzb1) i(Vztr1) i(Vzbo)

let ramps = vector(2)
let ramps[0] = 1u
let ramps[1] = 100u
let stops = vector(2)
let stops[0] = 100u
let stops[1] = 200u
let nominal = vector(3)
let nominal[0] = 1.0u
let nominal[1] = 0.2u
let nominal[2] = 0.5u
let tstarts = vector(3)
let started = 1
let k = 0
while k < 3
  if k < 2
    let tr = ramps[k]
    let tstop = stops[k]
    alterparam tramp = $&tr
    reset
    tran 2n $&tstop 0 20n
    let ib1 = i(Vib1)
    let itr1 = i(Vitr1)
    let ibo = i(Vibo)
    let vpg = v(pg)
    let vr = v(vrect)
    let trus = tr*1e6
    echo "case $&k, ramp of $&trus us"
  else
    alterparam tramp = 1u
    reset
    tran 2n 100u 0 20n
    let ib1 = i(Vzb1)
    let itr1 = i(Vztr1)
    let ibo = i(Vzbo)
    let vpg = v(zpg)
    let vr = v(rheld)
    let tr = 0
    echo "case $&k, released from the zero-current state"
  end
  let last = length(time) - 1

  * state at the end
  let pg_end = vpg[last]
  let vr_end = vr[last]
  let ib1_end = ib1[last]
  let itr1_end = itr1[last]
  let ibo_end = ibo[last]
  echo "at the end: PG $&pg_end V, VRECT $&vr_end V, IB1 $&ib1_end A, ITR1 $&itr1_end A, IBO $&ibo_end A"
  if pg_end < 0.5*vr_end
    let started = 0
    echo "case $&k: PG low at the end"
  end
  if ib1_end < 0.5*nominal[0]
    let started = 0
    echo "case $&k: IB1 below half its nominal value at the end"
  end
  if itr1_end < 0.5*nominal[1]
    let started = 0
    echo "case $&k: ITR1 below half its nominal value at the end"
  end
  if ibo_end < 0.5*nominal[2]
    let started = 0
    echo "case $&k: IBO below half its nominal value at the end"
  end

  * last unsettled sample
  let out1 = abs(ib1 - ib1_end) gt 0.05*abs(ib1_end)
  let out2 = abs(itr1 - itr1_end) gt 0.05*abs(itr1_end)
  let out3 = abs(ibo - ibo_end) gt 0.05*abs(ibo_end)
  let out4 = vpg lt 0.5*vr
  let unsettled = out1 | out2 | out3 | out4
  let tsettle = vecmax(time*unsettled)
  let above = vr ge 1.5
  let tcross = tr
  if vecmax(above) > 0
    let tcross = vecmin(time + 1e3*(1 - above))
  end
  let tstart = (tsettle - tcross)*1e6
  if tstart < 0
    let tstart = 0
  end
  let tstarts[k] = floor(tstart*100 + 0.5)/100
  let k = k + 1
end

if started > 0
  let k = 0
  while k < 3
    let tstart = tstarts[k]
    echo "case $&k"
    echo "tstart_us = $&tstart"
    let k = k + 1
  end
else
  echo "reference not started by the end of a run, no start-up time printed"
end

* ----------------------------------------------------------------------------
* Converter loop gain
* ----------------------------------------------------------------------------
save v(vrac0) v(vrac1) v(xac0.vx) v(xac1.vx)
op
let vx0 = v(xac0.vx)
let vx1 = v(xac1.vx)
echo "diag: converter VX at 1.6 V $&vx0 V, at 1.9 V $&vx1 V"
ac dec 20 0.01 100meg
let follow0 = v(xac0.vx) / v(vrac0)
let follow1 = v(xac1.vx) / v(vrac1)
let gain0 = follow0 / (1 - follow0)
let gain1 = follow1 / (1 - follow1)
let gain0_re = real(gain0)
let gain0_im = imag(gain0)
let gain1_re = real(gain1)
let gain1_im = imag(gain1)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata converter_loop.txt gain0_re gain0_im gain1_re gain1_im
.endc

.end
