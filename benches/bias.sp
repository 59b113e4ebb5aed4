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
* value or PG is below VRECT/2.
.control
set num_threads=1
save v(vrect) v(pg) i(Vib1) i(Vitr1) i(Vibo)

let ramps = vector(2)
let ramps[0] = 1u
let ramps[1] = 100u
let stops = vector(2)
let stops[0] = 30u
let stops[1] = 160u
let k = 0
while k < 2
  let tr = ramps[k]
  let tstop = stops[k]
  alterparam tramp = $&tr
  reset
  tran 2n $&tstop 0 20n
  let last = length(time) - 1
  let ib1 = i(Vib1)
  let itr1 = i(Vitr1)
  let ibo = i(Vibo)
  let out1 = abs(ib1 - ib1[last]) gt 0.05*abs(ib1[last])
  let out2 = abs(itr1 - itr1[last]) gt 0.05*abs(itr1[last])
  let out3 = abs(ibo - ibo[last]) gt 0.05*abs(ibo[last])
  let out4 = v(pg) lt 0.5*v(vrect)
  let unsettled = out1 | out2 | out3 | out4
  let tsettle = vecmax(time*unsettled)
  let vr = v(vrect)
  let above = vr ge 1.5
  let tcross = tr
  if vecmax(above) > 0
    let tcross = vecmin(time + 1e3*(1 - above))
  end
  let tstart = (tsettle - tcross)*1e6
  if tstart < 0
    let tstart = 0
  end
  let tstart = floor(tstart*100 + 0.5)/100
  let trus = tr*1e6
  echo "ramp of $&trus us"
  echo "tstart_us = $&tstart"
  let k = k + 1
end
.endc

.end
