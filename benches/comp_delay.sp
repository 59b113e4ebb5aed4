Horvel comparator turn-off delay testbench
* ============================================================================
* comp_delay.sp       Comparator turn-off delay under a 0.4 mV/ns ramp
* ============================================================================
.include ../spice/rect_core.spice
.include ../spice/ldo.spice
.include ../spice/horvel.spice

* ----------------------------------------------------------------------------
* Stimulus settings, changed between runs by alterparam
* ----------------------------------------------------------------------------
* chan picks the tested comparator, code is its trim code (the other one
* stays at code 0). The tested AC pin closes the switch at 150 mV above VRECT,
* falls at 300 mV/us to 10 mV above hi, at 30 mV/us to hi, then at rate to lo.
* It holds at 150 mV for 7 us first. The trim DAC's unit current settles for
* 3 to 5 us after AC first rises, and a ramp that starts earlier reads a
* different trip point in the fast and the slow run.
.param chan  = 1
.param code  = 0
.param hi    = 0.15
.param lo    = -0.1
.param rate  = 0.4e6
.param top   = 0.15

.param word  = {code < 0 ? code + 32 : code}
.param bit4  = {floor(word / 16)}
.param bit3  = {floor((word - 16 * bit4) / 8)}
.param bit2  = {floor((word - 16 * bit4 - 8 * bit3) / 4)}
.param bit1  = {floor((word - 16 * bit4 - 8 * bit3 - 4 * bit2) / 2)}
.param bit0  = {word - 16 * bit4 - 8 * bit3 - 4 * bit2 - 2 * bit1}
.param test1 = {chan == 1 ? 1 : 0}
.param test2 = {chan == 2 ? 1 : 0}

.param thold = 7u
.param knee  = {min(top, hi + 0.01)}
.param tknee = {thold + (top - knee) / 300e3 + 1p}
.param tslow = {tknee + (knee - hi) / 30e3 + 1p}
.param tend  = {tslow + (hi - lo) / rate}
.param pace_step = 1n

* ----------------------------------------------------------------------------
* Tester
* ----------------------------------------------------------------------------
Vsupply vsup   0      {vdd}
Rsupply vsup   vrect  1
Vvref   vrefs  0      {vref}
Rvref   vrefs  vref   10k

Vm_sw1  vsw1   vrect  0
Vm_sw2  vsw2   vrect  0
Vm_cmp  vrect  vcmp   0
Vm_bias vrect  vbias  0
Vm_ldo  vrect  vldo   0

* Trim pins from the host at 0 or 1.2 V
Vt1_0   trim1_0 0     {1.2 * test1 * bit0}
Vt1_1   trim1_1 0     {1.2 * test1 * bit1}
Vt1_2   trim1_2 0     {1.2 * test1 * bit2}
Vt1_3   trim1_3 0     {1.2 * test1 * bit3}
Vt1_4   trim1_4 0     {1.2 * test1 * bit4}
Vt2_0   trim2_0 0     {1.2 * test2 * bit0}
Vt2_1   trim2_1 0     {1.2 * test2 * bit1}
Vt2_2   trim2_2 0     {1.2 * test2 * bit2}
Vt2_3   trim2_3 0     {1.2 * test2 * bit3}
Vt2_4   trim2_4 0     {1.2 * test2 * bit4}

* Each AC pin is a ramp source in series with an arming pulse, through 1 Ohm.
* The pulse on the other pin arms the tested comparator's latch, as the
* opposite half-cycle does in operation.
Vramp1  ts1    ta1    PWL(0 0 0.25u 0 0.45u {test1 * (vdd + top)} {thold} {test1 * (vdd + top)}
+                         {tknee} {test1 * (vdd + knee)} {tslow} {test1 * (vdd + hi)} {tend} {test1 * (vdd + lo)})
Varm1   ta1    0      PWL(0 0 0.03u 0 0.08u {1.2 * test2} 0.16u {1.2 * test2} 0.2u 0)
Rtest1  ts1    ac1    1
Vramp2  ts2    ta2    PWL(0 0 0.25u 0 0.45u {test2 * (vdd + top)} {thold} {test2 * (vdd + top)}
+                         {tknee} {test2 * (vdd + knee)} {tslow} {test2 * (vdd + hi)} {tend} {test2 * (vdd + lo)})
Varm2   ta2    0      PWL(0 0 0.03u 0 0.08u {1.2 * test1} 0.16u {1.2 * test1} 0.2u 0)
Rtest2  ts2    ac2    1

* Test outputs into the pad routes, with the tester's pull-up
Vpull   vpull  0      {vdd}
Rpull1  vpull  g1     10k
Rpull2  vpull  g2     10k
Cpad1   g1     0      1p
Cpad2   g2     0      1p

* ----------------------------------------------------------------------------
* Macro with each block supply metered
* ----------------------------------------------------------------------------
Xmacro  ac1 ac2 vrect vsw1 vsw2 vcmp vbias vldo vout vref
+       trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+       g1 g2 0 horvel_blocks

* ----------------------------------------------------------------------------
* Step pacer
* ----------------------------------------------------------------------------
* ngspice has one maximum step for a whole transient, and a 1 ns cap over
* the 7 us hold took most of the run. The hold runs under ngspice's own step
* control, and these two capacitors on their own nodes set the step over the
* ramp. Their sources swing in quadrature from tknee, and with trtol = 1 the
* truncation check on their charge keeps every step under pace_step. They
* start one section before the ramp, because the first step after a
* breakpoint is a tenth of the unpaced step before it. The control block
* checks every step from tslow.
Bpace   pace   0      V = 3 + (time > {tknee} ? sin(2 * pi * 0.085 / {pace_step} * (time - {tknee})) : 0)
Cpace   pace   0      1p
Bpaceq  paceq  0      V = 3 + (time > {tknee} ? cos(2 * pi * 0.085 / {pace_step} * (time - {tknee})) - 1 : 0)
Cpaceq  paceq  0      1p

* The delay is read to a fraction of a nanosecond, so the fast ramp is paced
* at 1 ns with trtol = 1. The slow ramp moves 8 mV/us and is paced at 2.8 ns,
* because a 3 ns pace let one step reach 3.03 ns at ff_70C and 1.6 V.
.option method=gear trtol=1

.control
set num_threads=1
set noaskquit

* ----------------------------------------------------------------------------
* Per channel and code: fast ramp, slow trip read, delay
* ----------------------------------------------------------------------------
* Both runs of one code share the session, so the mismatch draw is the same.
* The slow window is placed from the fast run, whose switch opens a delay
* times the ramp rate below the trip point. Only comparator 1 is tested, to
* keep the run short, because comparator 2 is the same cell. The delay is
* read at the switch gate. The test output's edge, 1 pF behind the tester's
* 10 kOhm, is printed beside it and adds about 7 ns of RC.
set worst = 0
set failures = 0
foreach channel 1
  foreach trial -16 -1 0 15
    alterparam chan = $channel
    alterparam code = $trial
    alterparam hi = 0.15
    alterparam lo = -0.1
    alterparam rate = 0.4e6
    alterparam pace_step = 1n
    reset
    save v(xmacro.xcore.gs$channel) v(g$channel) v(vrect) v(ts$channel)
    tran 1n 7.65u 0 1u

    let steps = time[1,length(time)-1] - time[0,length(time)-2]
    let ramp = time[0,length(time)-2] gt 7e-6
    let widest = vecmax(steps * ramp) * 1e9
    if widest gt 1
      echo "diag: comparator $channel code $trial: fast ramp step $&widest ns, over 1 ns"
      set failures = 1
    end

    let gate = v(xmacro.xcore.gs$channel)
    let half = 0.5 * v(vrect)
    let sense = v(ts$channel) - v(vrect)
    let after = time gt 7e-6
    let high = gate gt half
    let open_time = vecmin(time + 1 * (1 - after * high))
    let pad_high = v(g$channel) gt half
    let pad_time = vecmin(time + 1 * (1 - after * pad_high))
    let held = vecmax(after * (time lt 7.005e-6) * high)
    if held gt 0.5 or open_time gt 1 or pad_time gt 1
      echo "diag: comparator $channel code $trial: switch not closed at the ramp start or never opened"
      set failures = 1
    end
    let fast_level = vecmax(sense * after * high - 10 * (1 - after * high))
    let window_high = fast_level + 0.04
    let window_low = fast_level - 0.003
    let knee = window_high + 0.01
    if knee gt 0.15
      let knee = 0.15
    end
    let start = 7e-6 + (0.15 - knee) / 300e3 + (knee - window_high) / 30e3
    let stop = start + 0.043 / 8e3
    set open_time = "$&open_time"
    set pad_time = "$&pad_time"
    set window_high = "$&window_high"
    set window_low = "$&window_low"
    set start = "$&start"
    set stop = "$&stop"

    alterparam hi = $window_high
    alterparam lo = $window_low
    alterparam rate = 8e3
    alterparam pace_step = 2.8n
    reset
    save v(xmacro.xcore.gs$channel) v(vrect) v(ts$channel)
    tran 1n $stop 0 1u

    let steps = time[1,length(time)-1] - time[0,length(time)-2]
    let ramp = time[0,length(time)-2] gt $start
    let widest = vecmax(steps * ramp) * 1e9
    if widest gt 3
      echo "diag: comparator $channel code $trial: slow ramp step $&widest ns, over 3 ns"
      set failures = 1
    end

    let gate = v(xmacro.xcore.gs$channel)
    let half = 0.5 * v(vrect)
    let sense = v(ts$channel) - v(vrect)
    let high = gate gt half
    let opened = (time gt 7e-6) * (sense lt $window_high) * high
    let early = vecmax((time gt 7e-6) * (sense gt $window_high - 0.001) * high)
    let fast_mv = $window_high * 1e3 - 40
    let trip = vecmax(sense * opened - 10 * (1 - opened))
    if vecmax(opened) lt 0.5 or early gt 0.5
      echo "diag: comparator $channel code $trial: trip point not inside the slow window (fast ramp opened at $&fast_mv mV)"
      set failures = 1
      let trip = 0
    end

    let crossing = 7e-6 + (0.15 - trip) / 0.4e6
    let delay = ($open_time - crossing) * 1e9
    let pad_delay = ($pad_time - crossing) * 1e9
    let trip_mv = trip * 1e3
    echo "diag: comparator $channel code $trial: trip $&trip_mv mV, delay $&delay ns, test output $&pad_delay ns"
    let worst = $worst
    if delay gt worst
      set worst = "$&delay"
    end
  end
end

if $failures gt 0
  echo "diag: a measurement failed, no figure"
else
  echo "delay_ns = $worst"
end
quit
.endc

.end
