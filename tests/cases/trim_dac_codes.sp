Horvel trim DAC trip shift at every code

* ============================================================================
* trim_dac_codes.sp   Trip shift of both trim DACs over the 32 codes
* ============================================================================
* Run from the repository root with a sign-off header copied to
* build/trim_header.spice (set MC_MM_SWITCH=1 and a seed there for mismatch).

.include build/trim_header.spice
.include spice/bias_ref.spice
.include spice/trim_dac.spice

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
Vrect   vrect  0      {vdd}
Vref    vref   0      {vref}
Xbias   vrect  vref   ib1 ib2 itr1 itr2 ibo ibc pg 0 bias_ref
Vib1    ib1    0      0.9
Vib2    ib2    0      0.9
Vibo    ibo    vrect  -0.9
Vibc    ibc    vrect  -0.9

* ----------------------------------------------------------------------------
* DACs with the comparator branch bias
* ----------------------------------------------------------------------------
* AC sits at VRECT, so V(SREF) - V(SIN) is the trip shift of the code.
Vac1    ac1    vrect  0
Vac2    ac2    vrect  0
Vt10    t10    0      0
Vt11    t11    0      0
Vt12    t12    0      0
Vt13    t13    0      0
Vt14    t14    0      0
Vt20    t20    0      0
Vt21    t21    0      0
Vt22    t22    0      0
Vt23    t23    0      0
Vt24    t24    0      0
Vdac1   vrect  vd1    0
Vdac2   vrect  vd2    0
Xdac1   itr1   t10 t11 t12 t13 t14 ac1 vd1 sin1 sref1 0 trim_dac
Xdac2   itr2   t20 t21 t22 t23 t24 ac2 vd2 sin2 sref2 0 trim_dac
Iin1    sin1   0      0.5u
Iref1   sref1  0      0.5u
Iin2    sin2   0      0.5u
Iref2   sref2  0      0.5u

* ----------------------------------------------------------------------------
* Code sweep
* ----------------------------------------------------------------------------
* Each line gives the code, the trip shift of both DACs in mV, the step of
* DAC 1 from the code below, and the code current of DAC 1 in uA (through
* RIN and RREF, less the branch bias) and the part of it from VRECT.
.control
set num_threads=1
let code = -16
let previous = 0
while code < 16
  let word = code
  if code < 0
    let word = code + 32
  end
  let b0 = 1.2 * (word - 2 * floor(word / 2))
  let b1 = 1.2 * (floor(word / 2) - 2 * floor(word / 4))
  let b2 = 1.2 * (floor(word / 4) - 2 * floor(word / 8))
  let b3 = 1.2 * (floor(word / 8) - 2 * floor(word / 16))
  let b4 = 1.2 * floor(word / 16)
  alter vt10 dc = $&b0
  alter vt11 dc = $&b1
  alter vt12 dc = $&b2
  alter vt13 dc = $&b3
  alter vt14 dc = $&b4
  alter vt20 dc = $&b0
  alter vt21 dc = $&b1
  alter vt22 dc = $&b2
  alter vt23 dc = $&b3
  alter vt24 dc = $&b4
  op
  let shift1 = 1000 * (v(sref1) - v(sin1))
  let shift2 = 1000 * (v(sref2) - v(sin2))
  let step = shift1 - previous
  let previous = shift1
  let current = 1e6 * (i(vdac1) - i(vac1)) - 1
  let supply = 1e6 * i(vdac1) - 0.5
  echo code $&code shift $&shift1 $&shift2 step $&step current $&current vrect $&supply
  let code = code + 1
end
.endc

.end
