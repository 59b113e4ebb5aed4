Horvel shunt clamp testbench
* ============================================================================
* clamp_dc.sp         Shunt clamp levels and load steps
* ============================================================================
.include ../spice/horvel.spice
.include refload.spice

* ----------------------------------------------------------------------------
* Host reference
* ----------------------------------------------------------------------------
* One host source, and a 10 kOhm output resistor for each copy.
Vhostref hostref 0      {vref}

* ----------------------------------------------------------------------------
* Forced VRECT
* ----------------------------------------------------------------------------
* Start-up ramp 0 to 1.9 V at 10 mV/us, then 300 us steps at
* 1.60, 1.80, 1.90, 1.93 and 1.95 V. Each level is read 5 us before its end,
* and that time is a PWL point, so a time step ends there.
Vforce  vforce  0       PWL(0 0 190u 1.9 500u 1.9 501u 1.6 795u 1.6 800u 1.6 801u 1.8 1095u 1.8 1100u 1.8
+                           1101u 1.9 1395u 1.9 1400u 1.9 1401u 1.93 1695u 1.93 1700u 1.93 1701u 1.95
+                           1995u 1.95 4m 1.95)
Bhost   vhost   0       V = min({vref}, v(vforce)/2)
Rhost   vhost   vref    10k
Vpin    vforce  vpin    0
Xforce  vpin    vref    ibforce 0  clamp
Xrforce vforce  vref    ibforce 0  refload

* The same cell with the IB pin left open.
Xopen   vforce  vref    ibopen  0  clamp

* ----------------------------------------------------------------------------
* Idle draw at 1.90 V
* ----------------------------------------------------------------------------
* Every current-driven copy below is fed with the draw of this replica on
* top of its own stimulus, so the stimulus is what the shunt must take.
Vidle   vidle   0       1.9
Vmidle  vidle   vidlein 0
Ridle   hostref ridle   10k
Xidle   vidlein ridle   ibidle  0  clamp
Xridle  vidlein ridle   ibidle  0  refload

* ----------------------------------------------------------------------------
* Current-driven VRECT on the storage capacitor
* ----------------------------------------------------------------------------
* Exponential sweep from 1 uA to 200 uA (time constant 0.7 ms) for the
* clamp current against VRECT. Its reference follows VRECT, as at start-up.
Bsweep  0       vsweep  I = min(1u*exp(time/0.7m), 200u) + i(Vmidle)
Xcsweep vsweep  0       storage
Bhosts  vhosts  0       V = min({vref}, v(vsweep)/2)
Rhosts  vhosts  vrefs   10k
Xsweep  vsweep  vrefs   ibsweep 0  clamp
Xrsweep vsweep  vrefs   ibsweep 0  refload

* Surplus steps of 100 uA and 150 uA at 0.2 ms from idle at 1.90 V, and
* 150 uA to 50 uA at 1.5 ms and back at 2.5 ms, all with 10 ns edges.
Bf100   0       vs100   I = i(Vmidle)
Is100   0       vs100   PWL(0 0 0.2m 0 0.20001m 100u)
Xcs100  vs100   0       storage
Rs100   hostref rs100   10k
Xs100   vs100   rs100   ibs100  0  clamp
Xrs100  vs100   rs100   ibs100  0  refload
Bf150   0       vs150   I = i(Vmidle)
Is150   0       vs150   PWL(0 0 0.2m 0 0.20001m 150u)
Xcs150  vs150   0       storage
Rs150   hostref rs150   10k
Xs150   vs150   rs150   ibs150  0  clamp
Xrs150  vs150   rs150   ibs150  0  refload
Bfstep  0       vstep   I = i(Vmidle)
Istep   0       vstep   PWL(0 150u 1.5m 150u 1.50001m 50u 2.5m 50u 2.50001m 150u)
Xcstep  vstep   0       storage
Rstep   hostref rstep   10k
Xstep   vstep   rstep   ibstep  0  clamp
Xrstep  vstep   rstep   ibstep  0  refload

* Small steps of +20 % at 1 uA and 10 uA and +10 % at 150 uA, at 1.5 ms.
Bfop1   0       vop1    I = i(Vmidle)
Iop1    0       vop1    PWL(0 1u 1.5m 1u 1.50001m 1.2u)
Xcop1   vop1    0       storage
Rop1    hostref rop1    10k
Xop1    vop1    rop1    ibop1   0  clamp
Xrop1   vop1    rop1    ibop1   0  refload
Bfop10  0       vop10   I = i(Vmidle)
Iop10   0       vop10   PWL(0 10u 1.5m 10u 1.50001m 12u)
Xcop10  vop10   0       storage
Rop10   hostref rop10   10k
Xop10   vop10   rop10   ibop10  0  clamp
Xrop10  vop10   rop10   ibop10  0  refload
Bfop150 0       vop150  I = i(Vmidle)
Iop150  0       vop150  PWL(0 150u 1.5m 150u 1.50001m 165u)
Xcop150 vop150  0       storage
Rop150  hostref rop150  10k
Xop150  vop150  rop150  ibop150 0  clamp
Xrop150 vop150  rop150  ibop150 0  refload

.ic v(vsweep)=1.91 v(vs100)=1.9 v(vs150)=1.9 v(vstep)=1.92
+   v(vop1)=1.91 v(vop10)=1.915 v(vop150)=1.92

* ----------------------------------------------------------------------------
* Step pacer
* ----------------------------------------------------------------------------
* ngspice has one maximum step for a whole transient. The run is capped at
* 5 us, which finds the slow peaks of the small steps to about 1 us. A
* 0.5 us step is needed only over the start-up ramp and the sweep's first
* crossing, both in the first 200 us, and these two capacitors on their own
* nodes hold the step under 0.5 us there. Their sources swing in quadrature,
* and the truncation check on their charge limits the step. Both stop at
* 3 V after whole periods.
Bpace   pace    0       V = 3 + (time < 200e-6 ? sin(2 * pi * 350e3 * time) : 0)
Cpace   pace    0       1p
Bpaceq  paceq   0       V = 3 + (time < 200e-6 ? cos(2 * pi * 350e3 * time) - 1 : 0)
Cpaceq  paceq   0       1p

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Shunt currents are read from the kit device inside each instance, so the
* divider, bias and IB currents do not mask the first microamp. Gear
* integration keeps numerical ringing out of the step response.
.option method=gear

.control
set num_threads=1
save v(vforce) v(vsweep) v(vs100) v(vs150) v(vstep) v(vop1) v(vop10) v(vop150)
+ i(Vpin) i(Vmidle)
+ @m.xforce.xshunt.msky130_fd_pr__nfet_01v8[id]
+ @m.xopen.xshunt.msky130_fd_pr__nfet_01v8[id]
+ @m.xsweep.xshunt.msky130_fd_pr__nfet_01v8[id]
+ @m.xidle.xshunt.msky130_fd_pr__nfet_01v8[id]
tran 1u 4m 0 5u

let steps = time[1,length(time)-1] - time[0,length(time)-2]
let early = time[0,length(time)-2] lt 200e-6
let widest = vecmax(steps * early) * 1e6
if widest gt 0.5
  echo "diag: step $&widest us before 200 us, over 0.5 us; no figures"
  quit 1
end

let ishunt = @m.xforce.xshunt.msky130_fd_pr__nfet_01v8[id]
let iopen  = @m.xopen.xshunt.msky130_fd_pr__nfet_01v8[id]
let isweep = @m.xsweep.xshunt.msky130_fd_pr__nfet_01v8[id]
let iidle  = @m.xidle.xshunt.msky130_fd_pr__nfet_01v8[id]
let itotal = i(Vpin)

* forced levels
let levels = vector(5)
let levels[0] = 1.60
let levels[1] = 1.80
let levels[2] = 1.90
let levels[3] = 1.93
let levels[4] = 1.95
echo "vrect_V   shunt_uA      pin_uA"
let index = vector(length(time))
let k = 0
while k < 5
  let tm = 795e-6 + k*300e-6
  let n = vecmax(index*(time le tm))
  let vs = levels[k]
  let a1 = ishunt[n]*1e6
  let a2 = itotal[n]*1e6
  echo "$&vs      $&a1    $&a2"
  let k = k + 1
end
meas tran iq_1v9 find itotal at=1395u
meas tran idle_pin find i(Vmidle) at=3.99m
meas tran idle_shunt find iidle at=3.99m
meas tran open_1v95 find iopen at=3995u

* start-up ramp
meas tran ramp_max_shunt max ishunt from=0 to=190u
meas tran ramp_max_pin max itotal from=0 to=190u

* clamp current against VRECT
meas tran t1u   when isweep=1u   cross=1
meas tran t10u  when isweep=10u  cross=1
meas tran t150u when isweep=150u cross=1
meas tran v_1u   find v(vsweep) at=t1u
meas tran v_10u  find v(vsweep) at=t10u
meas tran v_150u find v(vsweep) at=t150u
meas tran v_200u find v(vsweep) at=3.95m

* surplus steps from idle
meas tran s100_pre  find v(vs100) at=0.199m
meas tran s100_max  max v(vs100) from=0.2m to=1.5m
meas tran s100_tmax max_at v(vs100) from=0.2m to=1.5m
meas tran s100_end  find v(vs100) at=1.5m
meas tran s150_max  max v(vs150) from=0.2m to=1.5m
meas tran s150_tmax max_at v(vs150) from=0.2m to=1.5m
meas tran s150_end  find v(vs150) at=1.5m

* load step, 150 to 50 uA and back
meas tran down_start find v(vstep) at=1.5m
meas tran down_end   find v(vstep) at=2.5m
meas tran up_end     find v(vstep) at=4m
meas tran down_min   min v(vstep) from=1.5m to=2.5m
meas tran down_tmin  min_at v(vstep) from=1.5m to=2.5m
meas tran up_max     max v(vstep) from=2.5m to=4m
meas tran up_tmax    max_at v(vstep) from=2.5m to=4m

* small steps
meas tran op1_pre    find v(vop1) at=1.5m
meas tran op10_pre   find v(vop10) at=1.5m
meas tran op150_pre  find v(vop150) at=1.5m
meas tran op1_end    find v(vop1) at=4m
meas tran op10_end   find v(vop10) at=4m
meas tran op150_end  find v(vop150) at=4m
meas tran op1_tmax   max_at v(vop1) from=1.5m to=4m
meas tran op10_tmax  max_at v(vop10) from=1.5m to=4m
meas tran op150_tmax max_at v(vop150) from=1.5m to=4m

* Ringing shows as a swing past the final value after the first extreme.
* Each figure is that swing in mV, zero for a monotonic return. The time
* step cannot resolve ringing near the 1 MHz loop crossover, so stability
* is judged on the loop gain (benches/clamp_loop.sp), not on these figures.
let ring = vector(7)
let after = (time gt s100_tmax) * (time le 1.5m)
let ring[0] = (s100_end - vecmin(v(vs100)*after + 10*(1 - after)))*1e3
let after = (time gt s150_tmax) * (time le 1.5m)
let ring[1] = (s150_end - vecmin(v(vs150)*after + 10*(1 - after)))*1e3
let after = (time gt down_tmin) * (time le 2.5m)
let ring[2] = (vecmax(v(vstep)*after - 10*(1 - after)) - down_end)*1e3
let after = (time gt up_tmax) * (time le 4m)
let ring[3] = (up_end - vecmin(v(vstep)*after + 10*(1 - after)))*1e3
let after = (time gt op1_tmax) * (time le 4m)
let ring[4] = (op1_end - vecmin(v(vop1)*after + 10*(1 - after)))*1e3
let after = (time gt op10_tmax) * (time le 4m)
let ring[5] = (op10_end - vecmin(v(vop10)*after + 10*(1 - after)))*1e3
let after = (time gt op150_tmax) * (time le 4m)
let ring[6] = (op150_end - vecmin(v(vop150)*after + 10*(1 - after)))*1e3
echo "ringing_mV  s100 s150 down up op1 op10 op150"
let r0 = ring[0]
let r1 = ring[1]
let r2 = ring[2]
let r3 = ring[3]
let r4 = ring[4]
let r5 = ring[5]
let r6 = ring[6]
echo "$&r0 $&r1 $&r2 $&r3 $&r4 $&r5 $&r6"

.endc

.end
