===========================
Horvel design review record
===========================

1. Scope
========

The plan (Horvel architecture) was reviewed before design work by
reviewers who had only the Horvel specification, the plan and the locked
limits. They worked concrete cases
through it by hand, with no simulation. A second reading of the plan added
three cases (R11 to R13), which were then run on the first-cut circuits where
a short run could show them. A review of the first-cut netlists, testbenches
and runs added R14 to R25, and a review of the netlists and CI run of
commit 475538a added R26 to R32. The table below holds each finding, its
severity, the fix taken into the plan or the design, and the test or run that
covers it. "Not run yet" marks a check whose part or run comes later, with
the reason.

2. Findings
===========

Each finding is listed with its failing case, fix and coverage in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - Production trim with AC held exactly at VRECT. Five decisions end on
       the last code whose trip lies on one side, so the residual spreads
       over a whole step (2.6 to 3.0 mV) and a quarter of the parts exceed
       2 mV. Trimming through the 2.3 kOhm source adds input-current shift.
     - The tester drives AC from a 1 Ohm source half a design step
       (1.4 mV) above VRECT, so the search lands on the nearest code.
     - tests/test_trim.py on made-up trip tables (steps 2.6 and 3.0 mV,
       0.1 and 0.9 step past a code edge, both signs of offset). The trim
       bench over 40 seeds gives the offset_residual row, which misses at
       one seed (-2.50 mV) where the mid-code carry step is 4.2 mV (R7).
   * - R2
     - high
     - Start-up at ss_0C and 1.6 V with a 12 kOhm load. The OTA turns the
       pass device on as soon as bias appears, the load takes its current
       from the start and VRECT stalls near 1.0 V on the passive path.
     - Power-good in bias_ref holds the pass gate at VRECT until VRECT
       passes 1.400 V and releases it at 1.300 V (design note 3.10).
       Comparators work from 0.9 V.
     - chain bench at ss_0C from empty storage, and ``make run-passive``
       (the comparators without bias at ss_0C), where power-good asserts
       at 97.3 us with VRECT at 1.403 V (runs record).
   * - R3
     - high
     - All trim pins low at every power-up gave a +40 mV trip under the
       old code. The switch opens as soon as it closes, the AC node jumps
       by a diode drop and the comparator re-triggers through the whole
       conduction window.
     - Two's-complement code with a half-step offset, so all pins low is
       half a step early. A latch in comp lets each switch close at most
       once per half-cycle.
     - chain bench, which fails a run when either comparator does not turn
       on exactly once per cycle over the last 10 cycles. Not run yet: the
       chain with all trim pins low at ss_0C and ff_70C.
   * - R4
     - medium
     - ff_70C at the 1.9 V amplitude with the load stepping from 100 uA to
       zero. The surplus charges 2 nF at 50 mV/us and VRECT settles near
       2.5 V.
     - The amplitude is load-dependent and 1.95 V is the absolute maximum.
       A VREF-referenced shunt clamp is added (see R11).
     - See R11.
   * - R5
     - medium
     - A chain bench that stopped at 150 us and read VOUT only passed a
       macro with one comparator unbiased, because VOUT stays at 1.2 V in
       dropout.
     - chain runs 250 us, takes tstart as the last entry into the 3% band,
       and fails when VRECT ends more than 2% off target or a comparator
       does not switch once per half-cycle.
     - tests/test_chain_fault.py (marked slow) applies
       tests/faults/unbiased_comparator.patch to a copy and expects the
       chain bench to fail, once with the production trim and once with the
       trim pins low. The first passed. The second was stopped by the
       testbench time-out and has to be run again (runs record).
   * - R6
     - medium
     - Reverse charge at ss_0C and 1.9 V, where the limit is 26.1 ns and
       the sensed ramp only 0.40 mV/ns. A 2.5 uA comparator left about
       23.6 ns and 2.9%.
     - Turn-off delay at most 20 ns under a 0.40 mV/ns ramp at ss_0C,
       1.5 mV residual budget, 3.5 uA per comparator from a branch that
       holds its current cold.
     - rectifier bench at ss_0C and 1.9 V (reverse_charge row). Not run
       yet: the model bench's delay figure, which comes with the model.
   * - R7
     - medium
     - Trim step under mismatch. The binary mid-code carry multiplies unit
       mismatch by sqrt(31), and trim_sweep runs without mismatch.
     - Window split into 3% systematic and 4.5% random, DAC built from
       large units.
     - trim_step row at the three corners. Not run yet: the make target
       that sweeps all 32 codes over the 40 trim seeds.
   * - R8
     - medium
     - A rectifier bench that re-trimmed at every corner hid the drift of
       the trip point from 27 C to 0 or 70 C.
     - Trim once at 27 C and 1.8 V with the corner's process and mismatch,
       then measure at the corner's temperature and supply.
     - rectifier bench in that form. It prints the trip point at the stored
       code under the run's conditions.
   * - R9
     - medium
     - A host reference powered from VOUT never starts, because the LDO
       regulates to twice VREF.
     - VREF comes from a host reference powered from VRECT, and the chain
       bench's VREF follows VRECT (min(0.6 V, VRECT/2)).
     - chain bench. Not run yet: the run with VREF 50 us late.
   * - R10
     - medium
     - CI time. Layout, extraction and fault reruns were not counted and
       the total came to 33 to 35 minutes.
     - Faults aim at short benches, and .ci/run logs its wall time.
     - .ci/run prints its wall time, and each command bench prints its run
       time in its log.
   * - R11
     - high
     - Source at 2.74 V, VRECT 1.9 V and 100 uA. The load drops to zero,
       which the load range allows, and VRECT passes 1.95 V in about 1 us
       and settles near 2.5 V before any transmitter can react. The same
       happens at power-up when the host draws little in reset. No bench
       covered it, because the chain and rectifier benches always carry
       100 uA.
     - A VREF-referenced shunt clamp on VRECT, designed into this
       release. It idles below 0.1 uA at 1.9 V and sinks 150 uA by
       1.92 V.
     - Own rows clamp_surplus_peak and clamp_surplus_peak_large on the
       clamp testbench (a 100 uA and a 150 uA surplus step from idle at
       1.9 V, at or below 1.95 V at every corner). The chain run with the
       load opening at 200 us was stopped by the testbench time-out and has
       to be run again (runs record).
   * - R12
     - medium
     - A quiescent bench with the source off sees the comparators with
       their AC-side branch unpowered, so a gain stage that draws only
       while its AC node is high is missed.
     - The iq bench runs with the source on, no load, at the amplitude that
       gives the corner's VRECT, and averages the VRECT current of the
       reference, the comparators and the LDO over 10 whole cycles. The
       switch current is metered apart and left out.
     - iq bench (quiescent row).
   * - R13
     - medium
     - Reverse charge at ss_0C and 1.9 V for a part trimmed near the end of
       its range. The DAC may move the input-stage bias by 20%, which
       lengthens the delay, and the corner runs only see codes near zero.
     - The 20 ns delay applies at every code.
     - Not run yet: the rectifier run at ss_0C and 1.9 V with 40 mV of
       offset of each sign injected at the comparators' VRECT sense and
       trimmed out (make run-offset). The comparator delay already misses
       20 ns at mid codes, so the reverse_charge row is open.
   * - R14
     - high
     - Reverse charge counted trapezoidal ringing. At ss_0C and 1.9 V the
       switch meter alternated between +61 and -61 uA on consecutive 1 ns
       samples while both switches were off, and a split into positive and
       negative parts counted it both ways (10.4% read, 6.9% with pairs of
       samples averaged).
     - Gear integration in every deck that holds the rectifier, one meter
       for each switch with the charge split per switch, and a measurement
       that refuses a record whose sign alternates from sample to sample.
     - tests/test_measure.py: a record that alternates sign must raise, the split is per switch in both orders, and the pair-averaged cross-check catches sparse ringing. The rectifier testbench fails when the gear figure and the pair-averaged figure differ by more than 0.3 points. At ss_0C and 1.9 V the first cut reads 6.96% with gear, 6.96% pair-averaged and 6.94% on one meter over both switches.
   * - R15
     - high
     - The comparator opened its switch about 37 ns after AC crossed the
       trip point at ss_0C and 1.9 V, against the 20 ns budget. The input
       branches ran at 0.44 uA, so 1/gm (about 200 kOhm) dwarfed the input
       resistor, and node B had to slew 0.43 V on a few tens of nA.
     - A clamp holds B near the reference-branch node A while the switch conducts, and the second stage is a differential pair that compares B with A, with a resistor tail (design notes 1.17 and 1.21). The lag sat at node B, so the sinks now run at 1 uA, the pair is at L = 0.35 um, the feedback sink on B is gone, the clamp of B is wider and B and A sit between two fingers of every device on them (note 1.23). The switches are regular Vt at half the gate charge (note 1.22). A clamp of B at W = 4 um reached 18.8 ns but let the switch reopen just after closing under mismatch, so the clamp is back at W = 0.84 um (note 1.24), and the CI run of commit 7800bc8 reads 16.2 to 20.9 ns. The delay row misses by 0.9 ns at ss_0C and 1.6 V and stands in signoff/pending. An NMOS that pulls B low while ACB is high removes the start-up stall that the pair caused at ss_0C (note 1.21).
     - Own row comparator_delay (benches/comp_delay.sp, AC falling at 0.4 mV/ns through the trip point, codes -16, -1, 0 and +15, at 1.6 and 1.9 V) and the reverse_charge rows. Reverse charge is met at every corner and seed in the CI run of commit 7800bc8 (0.79 to 1.51% at the corners, 0.67 to 1.54% over the seeds).
   * - R16
     - high
     - The one-pulse latch raced. Its clear from F fought a ratioed latch
       on 3 fF nodes, so the time step changed the trim decisions and every
       deck ran at a 1 ns cap with trtol = 1.
     - The one-pulse latch is two dynamic nodes with no regeneration (design notes 1.18 and 1.19). W records the closing and BLK blocks a second one once the comparator is off again. Both are set from the driver and cleared by ACB, which is high only in the opposite half-cycle, so set and clear never fight. A cross-coupled NOR version with the same logic still flipped under ngspice's own step control. Every command testbench now runs at a 5 ns cap with the default trtol, and only runs that integrate switch currents keep 1 ns and trtol = 1, for accuracy (horvel/circuit.py).
     - benches/comp_race.sp gave one closing per half-cycle at tt, ss_0C and ff_70C with a 1, 2 and 5 ns cap and with no cap before the turn-on blank (runs record). With the blank, the uncapped run at the default tolerances closes twice in most cycles at ss_0C and 1.9 V, and the same run at trtol = 1 or reltol = 1e-4 closes once in every half-cycle, because the blank's loop has two solutions within one long step (design note 1.29). The production trim at tt gives the same codes for seeds 1 to 3 at 1 ns and 5 ns (trip points within 0.03 mV). The chain at ss_0C gives VOUT 1.19815 V at 5 ns against the 1 ns run listed in the runs record.
   * - R17
     - high
     - The trim step was 3.29 to 3.38 mV against 3 mV. A w = 1, l = 16 unit
       ran at 0.30 to 0.34 of ITR against a w = 1, l = 4 diode, because a
       length ratio is no current ratio, and the resistors differed from
       their comments.
     - The reference diode is three identical code units, the half unit two units in series, and RIN, RREF and R_REF are counts of one res_high_po unit (w = 0.69 um, l = 187 um), so the step is VREF times a count ratio.
     - trim_step and trim_range rows. The mid-code carry was reversed at ff_70C by the first-cut comparator (design note 1.15). With the second stage referred to A the largest step is 2.82 to 2.87 mV at every corner and the reach at least 43.1 mV (met).
   * - R18
     - medium
     - The mid-code carry multiplied the RIN to RREF mismatch by 15.5
       (about 0.65 mV sigma) on top of 31 unit errors, and one seed of 40
       missed the residual row at -2.50 mV through a 4.2 mV carry.
     - Wider resistor units (w = 0.69 um), T2 and T3 decoded into three segments of four units with NMOS switches only (so at most seven units change place below mid-code), and the switches moved to the unit drains with blocking devices and keepers (design note 1.13).
     - offset_residual over 40 seeds in CI: -1.43 to +1.37 mV over 80 comparators in the CI run of commit 236fe00 (met). A DC testbench of the DAC over 40 seeds gives a carry sigma of 0.21 mV and a largest step of 3.42 mV. make run-trim-seeds ran for 9 seeds on the earlier comparator (largest step 2.87 to 3.02 mV, runs record) and was then stopped.
   * - R19
     - medium
     - The phase margin accepted a loop of the wrong sign. A loop with
       38.8 degrees read 218.8 degrees, because the phase was referred to
       its own DC value.
     - The phase margin raises unless the loop gain at the lowest
       frequency is positive and real.
     - tests/test_measure.py: the wrong-sign loop and a quadrature start raise, and the minimum over loads is tested with the worst load first and last.
   * - R20
     - medium
     - bias_startup on the 1 us ramp could not fail. A reference that
       never started read 29.2 us, because the run stopped at 30 us and
       negative values were clipped.
     - The start-up runs last 100 and 200 us, a third copy is released from a held zero-current state, and no figure is printed when PG is low or a current is below half its nominal value at the end (design note 3.8).
     - [[fault]] bias_no_startup (tests/faults/bias_no_startup.patch removes the injector) must fail bias_startup.
   * - R21
     - medium
     - The clamp rows came from a deck of ideal stand-ins for the bias
       currents, the storage capacitor and VREF, and no bench showed the
       stability of the clamp loop or of the VREF-to-current converter.
     - The clamp testbench holds the real bias_ref, the storage subcircuit and VREF behind 10 kOhm. The clamp loop was recompensated (segmented XRZ, the floor on the integrator node, 0.2 pF XCF, 1.5 uA tail; design notes 4.7 to 4.10), and the converter loop got a nulling resistor (note 3.9).
     - Own rows clamp_phase_margin (loop broken at TAP at 1 to 150 uA of surplus) and converter_phase_margin, at least 45 degrees at every corner.
   * - R22
     - high
     - VRECT passed its 1.95 V absolute maximum during a start-up with no
       load. At tt, with the amplitude that gives 1.9 V at 100 uA, it
       peaked at about 1.96 V.
     - The chain and rectifier testbenches print VRECT's peak, and a no-load start-up testbench (unloaded) runs at the 100 uA amplitude. The clamp revision of R21 lowered the no-load peak to 1.945 V at tt and 1.936 V at ss_0C, but ff_70C still reached 1.954 V. A slew boost into COMP and the shunt gate (design note 4.13) brings it to 1.943 V at ff_70C.
     - Own rows vrect_peak_loaded (chain) and vrect_peak_unloaded (unloaded), at most 1.95 V.
   * - R23
     - low
     - The pending list lacked the unwritten R2 bench variant, several
       runs outside CI and clamp stability, and README figures named a
       date but no commit.
     - Both lists are brought up to date, and every README figure names
       the commit and date of its run.
     - README results table and signoff/pending.
   * - R24
     - low
     - The turn-on count test gave the same answer when rising edges were
       counted.
     - Tests with a pulse that straddles a window edge, and with a gate
       stuck low and stuck high.
     - tests/test_measure.py.
   * - R25
     - medium
     - At ff_70C and 1.9 V with 100 uA of load the comparators drew
       11.9 uA and the reference with the clamp 6.4 uA, and the efficiency
       read 77.7%. The trip point at the stored code was +8.6 mV at 70 C
       against its 27 C trim.
     - The standing current was lvt PMOS leakage in the gate, squaring and bias-detect inverters (0.2 to 0.7 uA a device when hot). Those devices and the set devices of the latch nodes are regular Vt now (design note 1.20). The larger loss at ff_70C was the switches themselves: the lvt switches leaked 4.3 uA each while open, which read as 5.6% of reverse charge, and the regular-Vt switches of note 1.22 leak 1 nA. With the faster first stage of notes 1.23 and 1.24 the comparators draw 11.8 uA at tt and 15.7 uA at ff_70C and 1.9 V with load (1 uA input branches and a resistor tail of about 2.4 uA at tt), and efficiency reads 78.7% at ff_70C, in the CI run of commit 7800bc8. The trip point at the stored code moves by -1.6 to -0.3 mV at ff_70C and -1.1 to -0.3 mV at ss_0C from its 27 C, 1.8 V trim in the same run.
     - The rectifier testbench prints the trip point at the stored code at the run's temperature and the comparators' current over the measured cycles. comparator_current_hot stood in signoff/pending until the cuts of R26 brought the pair to 6.07 and 7.00 uA at tt with load (1.6 and 1.9 V, within 3.5 uA each) and 10.16 uA at ff_70C and 1.9 V, in the CI run of commit 022c763.
   * - R26
     - high
     - The quiescent row was measured at code 0, but the production trim
       stores -1 and -1 for the nominal part at every corner. At those
       codes, tt and 1.9 V, the macro drew 21.67 uA against 20 uA
       (comparators 12.08, reference 5.79, LDO 3.80), because at any
       negative code T4 put sixteen units on SREF, fed from VRECT for the
       whole cycle, and the input-side keepers fed their units while AC was
       low.
     - The iq testbench runs the production trim and measures at the stored codes, which it prints, and measures the end codes -16 and +15 with VRECT held (design note 5.14). The trim DAC is sign-magnitude behind the unchanged two's-complement pins: T4 steers the half unit and up to fifteen units between SIN and SREF, so code c shifts the trip point by c + 0.5 units and no carry moves more than seven units besides the half unit. The second-stage tail conducts only in the comparator's own half-cycle, with a long pull-up on C in the other (design note 1.26), and the LDO divider is 2 x 450 kOhm (design note 2.4).
     - quiescent at the stored codes and the own row quiescent_worst_code at the end codes, both at most 20 uA at tt: 14.67 uA at 1.6 V and 15.88 uA at 1.9 V at the stored codes -1 and -1, and 16.58 and 17.69 uA at the end codes, in the CI run of commit 022c763, against 21.67 uA before. trim_step, trim_range and offset_residual over 40 seeds in CI. make run-trim-seeds over 40 seeds: largest step above 3 mV on 9 of the 40 seeds (at most 3.138 mV) with the reference-side keepers of design note 1.30, against 19 seeds (at most 3.215 mV) before them, reach at least 41.36 mV and every sweep monotonic; trim_step_seeds stands in signoff/pending.
   * - R27
     - high
     - A kick on C just after closing could set BLK and hold the switch
       open for the rest of the half-cycle (design note 1.24), so the 4 um
       clamp of B was backed out and the delay row read 20.86 ns at ss_0C
       and 1.6 V.
     - A turn-on blank holds off the turn-off and the set of W, and with it BLK, for 23 ns (ff_70C) to 44 ns (ss_0C) after closing, timed by a copy of IB into 20 fF (design note 1.27). The trim DAC's sign switches are minimum devices, which removed a slow code 15 (design note 1.25). The 4 um clamp of B was tried again behind the blank, read 17.6 ns, and was backed out a second time, because it left C near the squaring threshold while the switch conducted and lowered the gain at B, so that one seed's offset went beyond the trim reach (design note 1.28).
     - comparator_delay at every corner and supply in CI: 15.36 to 19.50 ns in the CI run of commit 022c763, whose run at ff_70C and 1.6 V gave no figure because one step of the slow ramp reached 3.03 ns against the testbench's own 3 ns check; the slow ramp is paced at 2.8 ns since, the CI run of commit ff53786 reads 15.58 to 19.51 ns at every corner and supply. make crossings: 15.58 to 18.84 ns at the five crossings (runs record). make run-rectifier-seeds (five seeds at ss_0C and ff_70C, 1.9 V), with the rectifier testbench failing unless each switch closes exactly once a half-cycle over the measured cycles: every switch closed once in each measured cycle, reverse charge 0.92 to 2.21% at ff_70C (circuit of commit 603bd0a) and 1.09 to 1.87% at ss_0C (commit 022c763, after the latch arming of design note 5.17), efficiency at least 82.2%. The delay leaves about 0.5 ns for the wiring of node B, which the layout must keep short.
   * - R28
     - medium
     - The bias detect rose only on the leakage of XLEAK, about 1 pA when
       cold against a 25 nA sink, so with IB lost at a steady VRECT below
       27 C the unbiased comparator held its switch on into the reverse
       half-cycle for milliseconds.
     - K is pulled up by a few nA mirrored from ITR, which bias_ref delivers on its own line, against the 25 nA copy of IB.
     - make run-bias-loss (IB1 cut at 8 us with VRECT held at the corner's level): K high 1.11 us and the last closing 1.18 us after the cut at tt, 1.22 and 1.27 us at ss_0C, with the switch open to the end (met).
   * - R29
     - high
     - CI summed 391 bench-minutes and took 51.4 minutes on 8 cores,
       beyond what a two-core machine finishes within CI's 120 minutes.
     - Tester runs end once the test output shows the switch open, decisions and trip windows are shorter, the trim and the trim sweep run on the reference and core alone, the measured run is 10 cycles at 1 ns measured over its last 4, and the start-ups end once settled (design notes 5.13 and 5.16). .ci/run sums the minutes, fault reruns included, from each command testbench's own run time, because the file span of a sample's folder counted the time it waited for its turn.
     - The CI run of commit 022c763 on 8 cores took 16.9 minutes and summed 119.2 bench-minutes (rectifier 42.6, trim 23.2, chain 13.0, iq 10.0, unloaded 9.0, trim_sweep 7.2, comp_delay 5.8, ldo 3.3, bias 1.4, clamp 1.2, clamp_loop 0.7, fault reruns 1.9), against 180, and the CI run of commit ff53786 took 15.8 minutes and summed 113.3. The earlier 391 counted queue time, so the sums are not measured alike.
   * - R30
     - low
     - The +40 mV injected-offset run added the seed's own offset to
       40 mV, beyond the plus and minus 40 mV that the trim must cover.
     - The run measures both comparators' untrimmed offsets first and injects the offset that brings the comparator farther out in that direction to exactly +40 or -40 mV, read back before the trim. Both comparators share the injection, so the other one ends nearer zero. A first version brought the mean of the two to the total, which left one comparator of a seed at -51 mV and reverse charge at 4.17% (runs record).
     - make run-offset (ss_0C, 1.9 V, five seeds each sign): reverse charge 1.06 to 1.83% at +40 mV and 1.11 to 1.70% at -40 mV, efficiency at least 80.96% (commit ae11030, met).
   * - R31
     - medium
     - G1 and G2 left the macro straight from the switch gates, so a pad
       route of about 1 pF would cost about 1.9 uA a comparator and 1 to
       2 ns of turn-off.
     - The switch gates GS1 and GS2 stay inside rect_core. G1 and G2 are open-drain test outputs, low while the switch is on, driven from the driver chain.
     - Every testbench loads G1 and G2 with 1 pF. The production trim reads G1 and G2 through the tester's 10 kOhm pull-up, and comp_delay prints the test output's edge beside the gate's.
   * - R32
     - low
     - The OTA's XDP comment said strong inversion and the clamp's XINT
       comment said weak inversion at 0.5 uA.
     - Both comments give the simulated operating point. XDP carries 0.47 uA at gm/Id 15.4 at tt (moderate inversion), and XINT 0.62 uA at gm/Id 15.2 from a 1.24 uA tail.
     - An operating-point run of each block at tt and ss_0C (and ff_70C for the OTA), not kept as a testbench.
   * - R33
     - low
     - Datasheet held the AC pins within a switch drop of VRECT; at
       high VRECT they pass 1.95 V until the switch closes.
     - Datasheet section 2 states this uncharacterised stress.
     - Not run yet: no testbench records the AC peak.
