Horvel shunt clamp testbench
* ============================================================================
* clamp_dc.sp         Shunt clamp levels, load steps and loop gain
* ============================================================================
.include ../spice/horvel.spice

* ----------------------------------------------------------------------------
* Reference with its next-stage loads
* ----------------------------------------------------------------------------
* Every clamp copy has its own bias_ref on its own VRECT, as in the macro,
* so IB is the real IBC output and its supply current counts with the clamp.
.subckt refload VRECT VREF IBC VSS
Xref   VRECT VREF ib1 ib2 itr1 itr2 ibo IBC pg VSS bias_ref
Xlib1  ib1   ib1   VSS   VSS   sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlib2  ib2   ib2   VSS   VSS   sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlitr1 itr1  itr1  VSS   VSS   sky130_fd_pr__nfet_01v8     w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlitr2 itr2  itr2  VSS   VSS   sky130_fd_pr__nfet_01v8     w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlibo  ibo   ibo   VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_ib1  ib1  VSS 20f
Cw_ib2  ib2  VSS 20f
Cw_itr1 itr1 VSS 20f
Cw_itr2 itr2 VSS 20f
Cw_ibo  ibo  VSS 30f
Cw_pg   pg   VSS 30f
Cw_ibc  IBC  VSS 20f
.ends refload

* ----------------------------------------------------------------------------
* Host reference
* ----------------------------------------------------------------------------
* One host source, and a 10 kOhm output resistor for each copy.
Vhostref hostref 0      {vref}

* ----------------------------------------------------------------------------
* Forced VRECT
* ----------------------------------------------------------------------------
* Start-up ramp 0 to 1.9 V at 10 mV/us, then 300 us steps at
* 1.60, 1.80, 1.90, 1.93 and 1.95 V.
Vforce  vforce  0       PWL(0 0 190u 1.9 500u 1.9 501u 1.6 800u 1.6 801u 1.8 1100u 1.8
+                           1101u 1.9 1400u 1.9 1401u 1.93 1700u 1.93 1701u 1.95 4m 1.95)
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
* Loop gain at 1, 10, 100 and 150 uA of surplus
* ----------------------------------------------------------------------------
* The loop is broken at the divider tap. CBRK is negligible during the
* transient and is raised to 1 F before the AC run, so the tap follows the
* injection. The return is the tap of a replica clamp whose VRECT follows
* the main one, which is the open-circuit tap voltage including XCF.
Bfl0    0       vl0     I = 1u + i(Vmidle)
Xcl0    vl0     0       storage
Rl0     hostref rl0     10k
Xl0     vl0     rl0     ibl0    0  clamp
Xrl0    vl0     rl0     ibl0    0  refload
El0     vt0     0       vl0     0  1
Xt0     vt0     rl0     ibt0    0  clamp
Xrt0    vt0     rl0     ibt0    0  refload
Vinj0   inj0    0       dc 0 ac 1
Cbrk0   inj0    xl0.tap 1e-18

Bfl1    0       vl1     I = 10u + i(Vmidle)
Xcl1    vl1     0       storage
Rl1     hostref rl1     10k
Xl1     vl1     rl1     ibl1    0  clamp
Xrl1    vl1     rl1     ibl1    0  refload
El1     vt1     0       vl1     0  1
Xt1     vt1     rl1     ibt1    0  clamp
Xrt1    vt1     rl1     ibt1    0  refload
Vinj1   inj1    0       dc 0 ac 1
Cbrk1   inj1    xl1.tap 1e-18

Bfl2    0       vl2     I = 100u + i(Vmidle)
Xcl2    vl2     0       storage
Rl2     hostref rl2     10k
Xl2     vl2     rl2     ibl2    0  clamp
Xrl2    vl2     rl2     ibl2    0  refload
El2     vt2     0       vl2     0  1
Xt2     vt2     rl2     ibt2    0  clamp
Xrt2    vt2     rl2     ibt2    0  refload
Vinj2   inj2    0       dc 0 ac 1
Cbrk2   inj2    xl2.tap 1e-18

Bfl3    0       vl3     I = 150u + i(Vmidle)
Xcl3    vl3     0       storage
Rl3     hostref rl3     10k
Xl3     vl3     rl3     ibl3    0  clamp
Xrl3    vl3     rl3     ibl3    0  refload
El3     vt3     0       vl3     0  1
Xt3     vt3     rl3     ibt3    0  clamp
Xrt3    vt3     rl3     ibt3    0  refload
Vinj3   inj3    0       dc 0 ac 1
Cbrk3   inj3    xl3.tap 1e-18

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
tran 10n 4m 0 0.5u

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
* Each figure is that swing in mV, zero for a monotonic return. The 0.5 us
* maximum step cannot resolve ringing near the 1 MHz loop crossover, so
* stability is judged on the loop gain below, not on these figures.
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

* ----------------------------------------------------------------------------
* Loop gain
* ----------------------------------------------------------------------------
alter cbrk0 1
alter cbrk1 1
alter cbrk2 1
alter cbrk3 1
save v(vl0) v(vl1) v(vl2) v(vl3) v(xl0.tap) v(xl1.tap) v(xl2.tap) v(xl3.tap)
+ v(xt0.tap) v(xt1.tap) v(xt2.tap) v(xt3.tap)
+ @m.xl0.xshunt.msky130_fd_pr__nfet_01v8[id] @m.xl1.xshunt.msky130_fd_pr__nfet_01v8[id]
+ @m.xl2.xshunt.msky130_fd_pr__nfet_01v8[id] @m.xl3.xshunt.msky130_fd_pr__nfet_01v8[id]
op
let k = 0
while k < 4
  let vl = v(vl0)
  let il = @m.xl0.xshunt.msky130_fd_pr__nfet_01v8[id]*1e6
  if k = 1
    let vl = v(vl1)
    let il = @m.xl1.xshunt.msky130_fd_pr__nfet_01v8[id]*1e6
  end
  if k = 2
    let vl = v(vl2)
    let il = @m.xl2.xshunt.msky130_fd_pr__nfet_01v8[id]*1e6
  end
  if k = 3
    let vl = v(vl3)
    let il = @m.xl3.xshunt.msky130_fd_pr__nfet_01v8[id]*1e6
  end
  echo "diag: loop copy $&k: VRECT $&vl V, shunt $&il uA"
  let k = k + 1
end

ac dec 20 0.01 100meg
let gain0 = -v(xt0.tap) / v(xl0.tap)
let gain1 = -v(xt1.tap) / v(xl1.tap)
let gain2 = -v(xt2.tap) / v(xl2.tap)
let gain3 = -v(xt3.tap) / v(xl3.tap)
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
wrdata clamp_loop.txt gain0_re gain0_im gain1_re gain1_im gain2_re gain2_im gain3_re gain3_im
.endc

.end
