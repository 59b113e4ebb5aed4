Horvel shunt clamp loop-gain testbench
* ============================================================================
* clamp_loop.sp       Shunt clamp loop gain at four surplus currents
* ============================================================================
.include ../spice/horvel.spice
.include refload.spice

* ----------------------------------------------------------------------------
* Host reference
* ----------------------------------------------------------------------------
* One host source, and a 10 kOhm output resistor for each copy.
Vhostref hostref 0      {vref}

* ----------------------------------------------------------------------------
* Idle draw at 1.90 V
* ----------------------------------------------------------------------------
* Every loop copy below is fed with the draw of this replica on top of its
* own surplus, as in benches/clamp_dc.sp.
Vidle   vidle   0       1.9
Vmidle  vidle   vidlein 0
Ridle   hostref ridle   10k
Xidle   vidlein ridle   ibidle  0  clamp
Xridle  vidlein ridle   ibidle  0  refload

* ----------------------------------------------------------------------------
* Loop gain at 1, 10, 100 and 150 uA of surplus
* ----------------------------------------------------------------------------
* The loop is broken at the divider tap. CBRK (1 F) is open at the
* operating point and carries the injection to the tap in the AC run. The
* return is the tap of a replica clamp whose VRECT follows the main one,
* which is the open-circuit tap voltage including XCF.
Bfl0    0       vl0     I = 1u + i(Vmidle)
Xcl0    vl0     0       storage
Rl0     hostref rl0     10k
Xl0     vl0     rl0     ibl0    0  clamp
Xrl0    vl0     rl0     ibl0    0  refload
El0     vt0     0       vl0     0  1
Xt0     vt0     rl0     ibt0    0  clamp
Xrt0    vt0     rl0     ibt0    0  refload
Vinj0   inj0    0       dc 0 ac 1
Cbrk0   inj0    xl0.tap 1

Bfl1    0       vl1     I = 10u + i(Vmidle)
Xcl1    vl1     0       storage
Rl1     hostref rl1     10k
Xl1     vl1     rl1     ibl1    0  clamp
Xrl1    vl1     rl1     ibl1    0  refload
El1     vt1     0       vl1     0  1
Xt1     vt1     rl1     ibt1    0  clamp
Xrt1    vt1     rl1     ibt1    0  refload
Vinj1   inj1    0       dc 0 ac 1
Cbrk1   inj1    xl1.tap 1

Bfl2    0       vl2     I = 100u + i(Vmidle)
Xcl2    vl2     0       storage
Rl2     hostref rl2     10k
Xl2     vl2     rl2     ibl2    0  clamp
Xrl2    vl2     rl2     ibl2    0  refload
El2     vt2     0       vl2     0  1
Xt2     vt2     rl2     ibt2    0  clamp
Xrt2    vt2     rl2     ibt2    0  refload
Vinj2   inj2    0       dc 0 ac 1
Cbrk2   inj2    xl2.tap 1

Bfl3    0       vl3     I = 150u + i(Vmidle)
Xcl3    vl3     0       storage
Rl3     hostref rl3     10k
Xl3     vl3     rl3     ibl3    0  clamp
Xrl3    vl3     rl3     ibl3    0  refload
El3     vt3     0       vl3     0  1
Xt3     vt3     rl3     ibt3    0  clamp
Xrt3    vt3     rl3     ibt3    0  refload
Vinj3   inj3    0       dc 0 ac 1
Cbrk3   inj3    xl3.tap 1

* ----------------------------------------------------------------------------
* Operating point and loop gain
* ----------------------------------------------------------------------------
* The transient copies are in benches/clamp_dc.sp, so that neither analysis
* carries the other's copies.
.control
set num_threads=1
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
