==================
Horvel runs record
==================

1. Scope
========

This record holds the runs made outside CI: testbench variants, long sweeps
and the slow pytest. Each entry names the command, the corner, the date of
the run and its result, including failures. Figures are from the schematic
with estimated wire loads unless an entry says otherwise. Runs listed as not
run have no result yet.

2. Runs
=======

The runs are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 26 12 40

   * - Run
     - Command
     - Date
     - Result
   * - Comparator with the extracted wire loads (design notes 1.33 to
       1.36)
     - ``signoff sim signoff/horvel.toml`` with comp_delay (ss_0C at 1.6
       and 1.9 V, tt at 1.8 V, ff_70C at 1.6 and 1.9 V), trim (tt,
       ``--samples 10``), trim_sweep (tt), iq (tt, 1.9 V) and rectifier
       (ss_0C, 1.9 V, ``--samples 3``), each on a copy of the project
       whose estimated wire loads in comp and trim_dac are replaced by the
       per-net totals extracted from the drawn comparator, new nodes at
       1.5 to 3 fF, with the circuit of design note 1.36 on that copy
       only (not in spice/comp.spice)
     - 2026-12-22
     - Delay 25.51 ns at ss_0C and 1.6 V, 24.21 ns at ss_0C and 1.9 V,
       20.11 ns at tt (missed), 17.06 and 16.96 ns at ff_70C (met),
       against 36.11 ns at ss_0C and 1.6 V before the change. Trim: seed 5
       gave no figure, because a transient of comparator 2 stopped with
       too many iterations without convergence (missed). The other nine
       seeds read untrimmed trip points from -31.2 to +37.4 mV and a
       residual from -1.42 to +1.31 mV. Trim sweep: largest step
       2.870 mV, reach 43.19 mV (met). Quiescent current 17.56 uA at the
       stored codes and 19.60 uA at the end codes, against 16.48 and
       18.27 uA before the change (met). Rectifier: nominal and seeds 2
       and 3 close once a half-cycle, reverse charge 2.75, 2.04 and 2.61%
       (met), efficiency 86.40, 86.98 and 85.98%. Seed 1 (codes 9 and -3)
       gave no figure, because VRECT ended at 1.847 V, more than 2% below
       1.9 V (missed). With a boost of two units (design note 1.36) the
       rectifier read 2.14, 1.70, 1.95 and 2.23% on all four runs and the
       trim all ten seeds, but the quiescent current read 18.37 and
       20.82 uA.
   * - Rectifier seeds with the fine run's amplitude correction
     - ``signoff sim signoff/horvel.toml rectifier --corner tt --at
       vdd=1.9 --samples 5``, commit 4f6542d with the correction of design
       note 5.20
     - 2026-12-22
     - Seeds 1 and 5, which gave no figure in the CI run of commit
       4f6542d, each took one correction; efficiency 81.68 to 88.32%,
       reverse charge 0.92 to 1.69% over the five seeds, 86.31% and 1.71%
       nominal (met).
   * - Sign-off with the extracted core in the macro's configuration
     - fresh-clone ``bash .ci/run`` of commit d855abb, in which
       signoff/horvel.toml simulated rect_core from its drawn layout
       (Magic, capacitance only), beside other runs on the machine
     - 2026-12-22
     - SIGNOFF FAIL for horvel, SIGNOFF OPEN for rect_core, 45 min 7 s
       wall and 309.8 testbench minutes (rectifier 97.2, trim 62.9, chain
       33.2, iq 23.2, trim_sweep 21.3, unloaded 20.2, model 18.0, comp_delay
       13.4, model fault 6.0), against 180. Missed on the extracted core:
       reverse charge 3.56 to 6.67%, with mismatch 4.11 to 6.56%, efficiency
       with mismatch 67.07% on one seed, trim step 3.069 mV (ff_70C) and
       3.024 mV (tt), comparator delay 31.6 to 37.0 ns, model reverse charge
       4.17%, core-alone delay 34.1 to 36.8 ns. Trim seed 11 failed its
       first decision of comparator 2 (no initial transient solution, the
       same in a rerun), and rectifier seeds 3 (1.9 V) and 4 (1.6 V) ended
       more than 2% off their VRECT; these left offset_residual and the
       mismatch rows without a figure. Met: residual -1.42 to +1.40 mV
       over 39 seeds, untrimmed -25.9 to +23.7 mV, efficiency at least
       81.7%, quiescent 17.30 and 18.58 uA, model agreement 2.11 points,
       and every LDO, reference and clamp row. DRC, LVS and the dropped-via
       fault passed in rect_core.toml, and the three faults of the macro's
       configuration were caught.
   * - Drawn core: single runs on the extracted netlist
     - ``signoff sim signoff/horvel.toml <bench> --corner <corner>`` with
       the core drawn by layout/ (Magic extraction, capacitance only),
       commit 5e17a0d; rectifier at tt 1.6 V, ss_0C 1.9 V, ff_70C 1.9 V and
       tt 1.9 V with 5 seeds; model at tt 1.6 and 1.9 V; trim_sweep at tt,
       ss_0C and ff_70C; trim at tt with 8 seeds; iq at tt 1.9 V; unloaded
       at ff_70C; ``signoff sim signoff/rect_core.toml core_delay --corner
       ss_0C``
     - 2026-12-22
     - Reverse charge 3.565% (tt, 1.6 V), 4.927% (ss_0C, 1.9 V), 6.672%
       (ff_70C, 1.9 V), 4.273% (tt, 1.9 V) and 4.65 to 6.56% over seeds 1,
       2, 4 and 5 at tt and 1.9 V (missed); seed 3 gave no figure, its fine
       run ending with VRECT 1.849 V. Efficiency 86.09, 86.92, 81.71 and
       85.43% nominal and 67.07 to 84.43% over the seeds (one seed missed
       70%). Model testbench: delay 32.38 and 31.84 ns, comparators 4.874
       and 5.305 uA, model against transistors 1.69 and 2.11 points (met),
       model reverse charge 3.48 and 4.17% (missed). Trim sweep largest
       step 3.024 mV (tt), 2.996 mV (ss_0C) and 3.069 mV (ff_70C), reach
       at least 43.34 mV (the step missed at tt and ff_70C). Trim over 8
       seeds: residual -1.31 to +1.40 mV, untrimmed -15.4 to +23.7 mV
       (met). Quiescent 17.30 uA at the stored codes and 18.58 uA at the
       worst code (met, against 15.88 and 17.69 uA on the schematic). VRECT
       peak with no load 1.9422 V (met). Core-alone delay 36.76 ns
       (missed).
   * - Planted faults of the drawn core
     - the model testbench at tt and 1.6 V on a copy with
       tests/faults/comp_bias_halved.patch, and ``signoff extract
       signoff/rect_core.toml rect_core`` on a copy with
       tests/faults/trim_contact_dropped.patch, each after ``make layout``
     - 2026-12-22
     - Comparators 3.542 uA against 4.874 uA on the intact core, below the
       4.2 uA floor of model_comparator_bias (caught). The fault as it stands
       now patches the schematic, because the macro's configuration
       simulates the schematic; its copy reads 3.566 uA against 4.894 uA
       (model testbench at tt and 1.6 V, and the fault rerun of the CI run
       of commit 070c1fa) (caught). The dropped via gave
       an LVS mismatch of 194 against 188 NMOS devices and 200 against 186
       nets (caught).
   * - Comparator delay against drawn loads (design note 1.32)
     - ``signoff sim signoff/horvel.toml comp_delay --corner ss_0C --at
       vdd=1.6`` on copies of commit dc93018 with raised wire loads and one
       circuit change each
     - 2026-12-22
     - 24.42 ns with the raised loads, 19.5 ns with the estimates; 22.19 ns
       with B back at 1 fF, 21.83 ns with C, SX, DR and AL back at 1 fF;
       tail of two units 23.15 ns, clamp at 1.5 um 23.03 ns, AL current
       doubled 22.64 ns, pair at twice the width 23.91 ns, the first three
       together 20.23 ns, squarer with a lower threshold 26.77 ns (missed).
   * - Latch against the time step (R16), tolerances of the uncapped run
     - ``signoff sim runs/outside.toml comp_race --corner ss_0C --at
       vdd=1.9``, with the uncapped run repeated at trtol = 1 and at
       reltol = 1e-4, closings counted from the four data files,
       circuit with the power-good divider of design note 3.10
     - 2026-12-22
     - 1 ns cap: one closing a half-cycle in all 10 cycles, VRECT ends at
       1.905 V. Uncapped at the default tolerances: two closings of one or
       both comparators in 8 of 10 cycles (missed, as before). Uncapped at
       trtol = 1 and at reltol = 1e-4: one closing a half-cycle in all 10
       cycles, VRECT ends at 1.896 and 1.897 V (met). A replay of the
       default run with the comparator's nodes saved, and a run capped at
       20 ns (two closings in 8 of 10 cycles), traced the second closings to
       the two solutions of the blank's loop within one long step (design
       note 1.29).
   * - Start-up with both comparators passive (R2), power-good at 1.400 V
     - ``make run-passive`` (ss_0C), circuit with the divider of design
       note 3.10
     - 2026-12-22
     - Power-good asserted at 97.34 us with VRECT at 1.4026 V (met). The
       chain at ss_0C with the comparators active
       (``signoff sim signoff/horvel.toml chain --corner ss_0C``) read
       VOUT 1.19822 V, start-up 57.789 us and a VRECT peak of 1.7882 V.
   * - Latch against the time step (R16), final core schematic
     - ``signoff sim runs/outside.toml comp_race --corner ss_0C --at
       vdd=1.9`` with both latches armed at the start and 1 pF on each
       test output, closings counted from race_capped.txt and
       race_free.txt, commit ea383dc
     - 2026-12-22
     - 1 ns cap: one closing a half-cycle in all 10 cycles, VRECT ends at
       1.905 V (met). ngspice's own step control: two closings of one or
       both comparators in 7 of the 10 cycles, VRECT ends at 1.899 V
       (missed, design note 1.29). Without the pad loads the same run read
       6 of 10 cycles (commit 9ae1d4a), and without the armed start the
       capped run also missed the first closing of comparator 1.
   * - Bias lost at a steady VRECT (R28), final core schematic
     - ``make run-bias-loss`` (tt at 1.8 V and ss_0C at 1.6 V), commit
       ea383dc, with the cut made by a kit NMOS, the OTA and clamp bias
       diodes as the reference's loads and 1 pF on each test output
     - 2026-12-22
     - K rose 1.11 us after the cut at tt and 1.21 us at ss_0C, switch 1
       closed last 1.18 and 1.27 us after the cut and stayed open to the
       end, and switch 2 kept closing (met).
   * - Rectifier with the outer comparator at +40 and -40 mV (R13, R30),
       final core schematic
     - ``make run-offset`` (ss_0C, 1.9 V, nominal and seeds 1 to 5 of
       each sign), commit ae11030
     - 2026-12-22
     - +40 mV on the outer comparator: codes -15 and -15 nominal and
       down to -8 over the seeds, reverse charge 1.18% nominal and 1.06 to
       1.83% over seeds 1 to 5, efficiency at least 80.96%. -40 mV: codes
       14 and 14 nominal, reverse charge 1.11% and 1.18 to 1.70%, efficiency
       at least 81.69% (met).
   * - Rectifier with the mean untrimmed offset at +40 and -40 mV (R13,
       R30), first definition
     - ``make run-offset`` (ss_0C, 1.9 V, nominal and seeds 1 to 5 of
       each sign), commit 022c763
     - 2026-12-22
     - +40 mV: reverse charge 1.18% nominal and 0.74 to 1.28% over the
       seeds, efficiency at least 81.79% (met). -40 mV: 1.11% nominal, but
       seeds 3 and 4 read 4.17% and 3.24% (missed), because the shared
       injection put their first comparator at -51.0 and -49.8 mV, beyond
       the trim's reach, and left -7.5 and -6.2 mV at code 15. The run now
       brings the comparator farther out to exactly the total.
   * - Rectifier with five seeds at the slow corner (R27), final core
       schematic with the latches armed
     - ``signoff sim signoff/horvel.toml rectifier --corner ss_0C --at
       vdd=1.9 --samples 5``, commit 022c763
     - 2026-12-22
     - Nominal: efficiency 87.64%, reverse charge 1.87%. Seeds 1 to 5:
       efficiency 82.18 to 88.72%, reverse charge 1.09 to 1.68%, VRECT
       1.870 to 1.921 V over the measured cycles. Every switch closed once
       in each measured cycle (met).
   * - Rectifier with five seeds at the slow and fast corners (R27), before
       the latch arming
     - ``make run-rectifier-seeds`` (ss_0C and ff_70C, 1.9 V, nominal and
       seeds 1 to 5), circuit of commit 603bd0a
     - 2026-12-22
     - ff_70C: efficiency 82.46% nominal and 82.45 to 83.98% over the
       seeds, reverse charge 1.72% and 0.92 to 2.21% (met). ss_0C:
       efficiency 87.99% and 83.57 to 88.89% over seeds 1 to 4, reverse
       charge 1.83% and 1.50 to 1.72% (met). Seed 5 at ss_0C gave no
       figure, because its measured run started with a latch set (design
       note 5.17). Every switch closed once in each measured cycle of the
       runs that gave figures.
   * - Chain at ff_70C with every trim pin low (R3) and with the load
       opening at 200 us (R4, R11), final core schematic
     - ``HORVEL_VARIANT=trim_low`` and ``load_drop`` chain at ff_70C, the
       commands of ``make run-trim-low`` and ``make run-load-drop``,
       circuit of commit 603bd0a
     - 2026-12-22
     - Trim pins low: VOUT 1.19414 V, start-up 27.31 us, VRECT peak
       1.9319 V (met). Load opening: VRECT peak 1.9423 V after the load
       opens against 1.95 V (met). The chain as specified at ff_70C on the
       same circuit read VOUT 1.19411 V, start-up 27.27 us and VRECT peak
       1.9227 V.
   * - Chain at ff_70C with every trim pin low (R3) and with the load
       opening at 200 us (R4, R11), before the ACB input of the driver
     - ``make run-trim-low`` and ``make run-load-drop``, circuit of commit
       f216eaa
     - 2026-12-21
     - Both failed at ff_70C. VRECT stalled at 0.879 V (trim pins low) and
       at 0.90 V (load opening), because a comparator closed its switch
       with its AC node low (design note 1.31). Trim pins low at ss_0C:
       VOUT 1.19828 V, start-up 60.24 us, VRECT peak 1.8158 V (met).
   * - Chain with VREF 50 us late (R9), sign-magnitude trim
     - ``make run-vref-late`` (tt), circuit of commit f216eaa
     - 2026-12-21
     - VOUT 1.19805 V, start-up 80.80 us, VRECT peak 1.8835 V (met).
   * - Rectifier with the mean untrimmed offset at +40 and -40 mV (R13,
       R30), before the ACB input of the driver
     - ``make run-offset`` (ss_0C, 1.9 V), circuit of commit f216eaa
     - 2026-12-21
     - Nominal: +40 mV gave codes -15 and reverse charge 1.15% at 86.64%
       efficiency, -40 mV gave 1.10% at 86.94% (met). Seed 5 gave no
       figure at either sign, because the measured run ended at VRECT
       1.832 V after the amplitude search had settled near 1.897 V, which
       design note 5.17 traced to a latch left set by the operating point.
   * - Trim sweep over 40 seeds (R7, R18, R26), reference-side keepers
     - ``make run-trim-seeds`` (tt, eight cores), circuit of commit
       f216eaa
     - 2026-12-21
     - Largest step above 3 mV on 9 of the 40 seeds (3.006 to 3.138 mV),
       10 of the 19 such steps at the carry from code 11 to 12. Reach at
       least 41.36 mV and every sweep monotonic. The ACB input added
       later is held off throughout the tester's ramps.
   * - Trim sweep over 40 seeds (R7, R18, R26), sign-magnitude trim
     - ``make run-trim-seeds`` (tt, eight cores), circuit of commit
       ef5daeb
     - 2026-12-21
     - Largest step above 3 mV on 19 of the 40 seeds, at most 3.215 mV,
       most of them between negative codes, where the reference side
       stepped 3% more than the input side (design note 1.30). Reach at
       least 41.63 mV and every sweep monotonic.
   * - Rectifier with five seeds at the slow and fast corners (R27), before
       the reference-side keepers
     - ``make run-rectifier-seeds`` (ss_0C and ff_70C, 1.9 V), circuit of
       commit ef5daeb
     - 2026-12-21
     - Every switch closed once in each measured cycle. ss_0C: efficiency
       85.42 to 88.57%, reverse charge 1.36 to 2.54% (seed 1). ff_70C:
       efficiency 81.78 to 82.76%, reverse charge 1.00 to 2.31% (met).
   * - Bias lost at a steady VRECT (R28), ideal cut and loads
     - ``make run-bias-loss`` (tt at 1.8 V and ss_0C at 1.6 V), with an
       ideal switch for the cut and ideal sources at the reference's
       outputs, circuit of commit 603bd0a
     - 2026-12-22
     - IB1 cut at 8 us. K rose 1.11 us after the cut at tt and 1.22 us at
       ss_0C, switch 1 closed last 1.18 and 1.27 us after the cut and
       stayed open to the end, and switch 2 kept closing (met).
   * - Range crossings (section 3 of the runs), final core schematic
     - ``make crossings`` (ss_70C, ff_0C, ff_70C_1v6, ss_lowrc and
       ff_highrc), circuit of commit ef5daeb, and its comparator-delay
       testbench again on the circuit of commit f216eaa
     - 2026-12-21
     - Comparator delay 15.58 to 18.84 ns (f216eaa; 15.60 to 18.84 ns on
       ef5daeb). LDO VOUT 1.1921 to 1.2029 V and phase margin 51.9 to
       56.2 degrees, reference start-up at most 7.11 us, converter loop
       52.7 to 53.9 degrees, clamp loop 49.2 to 56.4 degrees and surplus
       peaks at most 1.9361 and 1.9408 V (met).
   * - Start-up with both comparators passive (R2), final core schematic
     - ``make run-passive`` (ss_0C), circuit of commit ef5daeb
     - 2026-12-21
     - VRECT highest 1.4440 V against the 1.457 V power-good release, so
       power-good never asserted (missed, as before the quiescent cuts at
       1.4401 V).
   * - Range crossings (section 3 of the runs), final comparator
     - ``make crossings`` (ss_70C, ff_0C, ff_70C_1v6, ss_lowrc and
       ff_highrc), commit 5ff35ef (circuit of commit 7800bc8)
     - 2026-12-21
     - Comparator delay 16.2 to 20.15 ns, missed by 0.15 ns at ss_70C and
       1.6 V, as at ss_0C in CI. LDO VOUT 1.1921 to 1.2017 V and phase
       margin 61.8 to 64.3 degrees, reference start-up at most 7.11 us,
       converter loop 52.7 to 53.9 degrees, clamp loop 49.2 to 56.4
       degrees and surplus peaks at most 1.9361 and 1.9408 V (met).
   * - Chain with every trim pin low (R3), final comparator
     - ``make run-trim-low`` (ss_0C and ff_70C), commit 5ff35ef (circuit
       of commit 7800bc8)
     - 2026-12-21
     - ss_0C: VOUT 1.19829 V, start-up 60.23 us, VRECT peak 1.8168 V.
       ff_70C: VOUT 1.19405 V, start-up 26.76 us, VRECT peak 1.9307 V.
       Both met.
   * - Rectifier with -40 mV of injected offset (R13), final comparator
     - ``make run-offset`` (ss_0C, 1.9 V, nominal and seeds 1 to 5),
       commit 5ff35ef (circuit of commit 7800bc8)
     - 2026-12-21
     - Nominal: codes -15 and -15, reverse charge 1.19%, efficiency
       85.4%. Seeds: reverse charge 0.87 to 1.69%, efficiency 83.7 to
       85.0%, although several codes reach -16 and leave up to +5.0 mV at
       the stored code (met).
   * - Trim sweep over 40 seeds (R7, R18), final comparator
     - ``make run-trim-seeds`` (eight cores), commit b7b3503 (circuit of
       commit 7800bc8)
     - 2026-12-21
     - Stopped after 16 of the 40 seeds to close the session. Largest step
       2.83 to 3.31 mV, above 3 mV on 6 of the 16 seeds (3.05 to
       3.31 mV), every time at the mid-code carry from code -1 to 0, where
       the sixteen units on SREF meet the fifteen and a half on SIN. Reach
       at least 42.0 mV and every sweep monotonic (met).
   * - Chain with VREF 50 us late (R9), final comparator
     - ``make run-vref-late`` (tt), commit 5ff35ef (circuit of commit
       7800bc8)
     - 2026-12-21
     - VOUT 1.19835 V, start-up 77.29 us, VRECT peak 1.9087 V (met).
   * - Chain with the load opening at 200 us (R4, R11), final comparator
     - ``make run-load-drop`` (ff_70C), commit 5ff35ef (circuit of commit
       7800bc8)
     - 2026-12-21
     - VRECT peak after the load opens 1.9415 V against 1.95 V (met). The
       variant prints no chain figures, so the sim lists the chain rows as
       not measured.
   * - Rectifier with +40 mV of injected offset (R13), final comparator
     - ``make run-offset`` (ss_0C, 1.9 V, nominal and seeds 1 to 5),
       commit 5ff35ef (circuit of commit 7800bc8)
     - 2026-12-21
     - Nominal: codes 14 and 14, trip point at the stored code 0.007 mV,
       reverse charge 1.15%, efficiency 86.0% (met). Seeds: reverse charge
       1.63 to 8.98% (3 of 5 above 3%), efficiency 84.4 to 85.6%. Most
       codes reach the end of the range (+15), because 40 mV of injection
       and the seed's own offset exceed the 43 mV reach, and leave up to
       -19.4 mV at the stored code, so the switch opens late.
   * - Start-up with both comparators passive (R2), regular-Vt switches
     - ``make run-passive`` (ss_0C), commit 5ff35ef (circuit of commit
       7800bc8)
     - 2026-12-21
     - Power-good never asserted: VRECT reached only 1.4401 V at the paper
       amplitude of 2.40 V, against the 1.457 V release (missed). With the
       lvt switches of commit 69da68f it reached 1.5524 V. The regular-Vt
       switches of design note 1.22 drop about 0.11 V more when they
       conduct as diodes. In normal operation the comparators take over
       from about 0.9 V, and the chain at ss_0C starts in 59.3 us.
   * - Final comparator (design note 1.24), before CI
     - ``signoff sim signoff/horvel.toml comp_delay --corner
       tt,ss_0C,ff_70C -j 6`` and ``rectifier --corner tt --samples 5
       -j 6``, working copy of commit 7800bc8; the seed-5 operating run of
       commit ab86d4d replayed in ngspice with the node voltages saved
     - 2026-12-21
     - Delay 16.2 to 16.3 ns at ff_70C, 17.7 and 18.4 ns at tt, 19.7 ns
       at ss_0C and 1.9 V and 20.9 ns at ss_0C and 1.6 V (code -1, missed).
       Rectifier at tt: reverse charge 0.98 and 1.31% (1.6 and 1.9 V),
       0.67 to 1.54% over seeds 1 to 5, efficiency 82.5 to 85.4%. Seed 5
       at 1.6 V, which gave no figure on commit ab86d4d because its second
       switch reopened within 20 ns of closing, reads 1.15% and 83.1%.
   * - Range crossings (section 3 of the runs), regular-Vt switches and
       the new first stage
     - ``make crossings`` (ss_70C, ff_0C, ff_70C_1v6, ss_lowrc and
       ff_highrc), commit ab86d4d
     - 2026-12-21
     - Comparator delay 14.2 to 18.3 ns (worst ff_highrc, 1.9 V), LDO VOUT
       1.1921 to 1.2017 V and phase margin 61.8 to 64.3 degrees, reference
       start-up at most 7.11 us, converter loop 52.7 to 53.9 degrees, clamp
       loop 49.2 to 56.4 degrees and surplus peaks at most 1.9361 and
       1.9408 V. Every row met.
   * - Chain start-up at a 10 ns step against 5 ns
     - ``signoff sim signoff/horvel.toml chain --corner ss_0C`` on commit
       fa1cd08 as it stood (10 ns) and with the start-up at 5 ns, and at
       ff_70C with 10 ns, ``-j 1``, on a loaded machine
     - 2026-12-21
     - ss_0C: VOUT 1.19832 and 1.19827 V, start-up 60.247 and 60.249 us,
       VRECT peak 1.8160 and 1.8165 V, run time 1136 and 1186 s. ff_70C
       at 10 ns: VOUT 1.19412 V, start-up 26.30 us, peak 1.9321 V. The
       run is held by ngspice's truncation control at the switch edges, not
       by the cap, so the start-up stays at 5 ns (commit 8bd0fef).
   * - Single runs of the regular-Vt switches and the new first stage
       (design notes 1.22 and 1.23), before CI
     - ``signoff sim signoff/horvel.toml`` with rectifier, comp_delay, iq,
       chain, unloaded and trim_sweep at single corners, ``-j 1``, on
       working copies of commits a572ee6 and ab86d4d, and on single-code
       copies of the comparator testbench
     - 2026-12-21
     - Switches alone (a572ee6): reverse charge 1.11 and 1.31% at ff_70C,
       2.83% at tt and 1.9 V, 2.29 and 2.37% at ss_0C; chain at ss_0C
       start-up 59.3 us. First stage of commit ab86d4d: delay 15.6 to
       18.8 ns at ss_0C (1.6 and 1.9 V), tt (1.6 V) and ff_70C (1.9 V);
       quiescent current 18.80 uA at tt and 1.9 V (comparators 9.21 uA);
       rectifier at tt and 1.6 V 82.4% and 0.53%; unloaded start-up peak
       1.9424 V at ff_70C. An intermediate version with a two-unit tail
       met the delay (15.4 to 19.5 ns) but read 20.29 uA of quiescent
       current. Rectifier on commit ab86d4d at ss_0C 86.8 and 86.9% with
       0.45 and 0.83% of reverse charge, at ff_70C 79.1 and 78.1% with 0.40
       and 1.34%, at tt 82.4 and 82.3% with 0.53 and 1.20%.
   * - Clamp and comparator-delay testbenches before and after the step
       pacers (design note 5.10)
     - ``signoff sim signoff/horvel.toml clamp`` (after the change
       ``clamp clamp_loop``) and ``comp_delay`` at ss_0C and ff_70C, the
       delay at 1.6 and 1.9 V, ``-j 1 --samples 0``, commit 750d514 as it
       stood and with the pacers, on a machine loaded by other runs
     - 2026-12-21
     - Clamp 14.9 to 2.0 minutes (ss_0C) and 13.7 to 2.3 minutes
       (ff_70C), both clamp testbenches together. Delay 7.4 to 2.2, 8.4 to
       1.8, 6.3 to 1.7 and 6.4 to 1.4 minutes (ss_0C and ff_70C, 1.6 and
       1.9 V). Every clamp voltage agrees within 1 uV and every ringing
       figure within 0.002 mV. The loop diagnostics and phase margins are
       unchanged at the printed digits (52.302 and 54.061 degrees). The
       forced-level currents moved by at most 0.5% (0.24 uA at 1.93 V)
       and the peak and crossing times by at most 2.4 us. Delays moved by
       +0.06 to +0.26 ns (worst 29.61 ns against 29.55 ns at ss_0C and
       1.6 V), and trip points by +0.005 to +0.014 mV.
   * - Command testbenches in ngspice sessions (design note 5.11)
     - ``signoff sim signoff/horvel.toml`` with trim (tt, seeds 1 to 3),
       rectifier (tt, 1.6 V) and chain (tt), each with ``-j 1`` on commit
       750d514 and on commit dae8f16, the two side by side
     - 2026-12-21
     - Same production codes on both commits: -6 and -2, 0 and -3, -5
       and 3 for seeds 1 to 3, -2 and -2 in the rectifier and the chain.
       Residual offsets moved by at most 0.0023 mV, trip points at codes
       -1 and 0 by at most 0.015 mV, and the rectifier's trip points by
       0.003 mV. Rectifier efficiency 83.9527 and 83.9674%, reverse charge
       2.9044 and 2.9023%. The chain gave the same figures on both
       (VOUT 1.19838 V, start-up 34.760 us, VRECT peak 1.9133 V). Bench
       run times on a loaded machine, old against new: trim 442 against
       359 s over the three seeds, rectifier 504 against 498 s, chain 996
       against 959 s. A trim decision deck spends about 1.3 s reading its
       netlist and models and 4.6 s in its transient (ngspice rusage), so
       the long operating and start-up runs gain little.
   * - Range crossings (section 3 of the runs), final revision
     - ``make crossings`` (ss_70C, ff_0C, ff_70C_1v6, ss_lowrc and
       ff_highrc), commit 69da68f
     - 2026-12-21
     - LDO VOUT 1.1921 to 1.2017 V and phase margin 61.8 to 64.3 degrees,
       reference start-up at most 7.11 us, converter loop 52.7 to 53.9
       degrees, clamp loop 49.2 to 56.4 degrees and surplus peaks at most
       1.9361 and 1.9408 V (all met). Comparator delay 24.8 to 30.4 ns
       (missed, as at the sign-off corners).
   * - Chain with every trim pin low (R3), final comparator
     - ``make run-trim-low`` (ss_0C and ff_70C), commit 69da68f
     - 2026-12-21
     - ss_0C: VOUT 1.19825 V, start-up 53.74 us, VRECT peak 1.8141 V (met).
       ff_70C: VOUT 1.19392 V, start-up 25.28 us, VRECT peak 1.9291 V
       (met).
   * - Chain with the load opening at 200 us (R4, R11), final comparator
     - ``make run-load-drop`` (ff_70C), commit 69da68f
     - 2026-12-21
     - VRECT peaked at 1.9414 V after the load opened (met). Run time 29.6
       minutes on a loaded machine.
   * - Chain with VREF 50 us late (R9), final comparator
     - ``make run-vref-late`` (tt), commit 69da68f
     - 2026-12-21
     - VOUT 1.19837 V, start-up 65.28 us, VRECT peak 1.8135 V (met).
   * - Start-up with both comparators passive (R2), final comparator
     - ``make run-passive`` (ss_0C), commit 69da68f
     - 2026-12-21
     - Power-good asserted at 31.44 us with VRECT at 1.4729 V, VRECT peak
       1.5524 V (met).
   * - Rectifier with 40 mV of injected offset (R13), final comparator
     - ``make run-offset`` (ss_0C, 1.9 V, the nominal run and seeds 1 to
       5), commit 69da68f
     - 2026-12-21
     - Missed. +40 mV: stored codes 9 to 15, reverse charge 3.61%
       (nominal) and 3.07 to 6.04% (seeds), efficiency 84.4 to 88.6%.
       -40 mV: the codes reach the end of the range (-16) on most
       comparators, which leaves up to +12.3 mV at the stored code; reverse
       charge 3.29% (nominal) and 0.67 to 3.88% (seeds), efficiency 83.2 to
       87.9%.
   * - Single runs of the second-stage pair referred to A, before CI
     - ``signoff sim signoff/horvel.toml`` with comp_delay (ff_70C),
       rectifier (ff_70C and ss_0C at 1.9 V, tt with its seeds), iq (tt,
       1.9 V), trim_sweep (tt, ss_0C, ff_70C), trim (tt, 40 seeds) and
       chain (ss_0C), on the merge of the comparator branch (same circuit as
       commit ef414e3)
     - 2026-12-21
     - Delay 26.0 to 26.4 ns at ff_70C. Reverse charge 6.92% at ff_70C,
       2.52% at ss_0C, 2.90% and 3.01% at tt (1.6 and 1.9 V), 2.29 to
       3.89% over the first seeds at tt; efficiency 76.0% at ff_70C, 85.7%
       at ss_0C and 81.9 to 86.5% at tt. Quiescent current 15.78 uA at tt
       and 1.9 V, of which 6.23 uA in the comparators. Largest trim step
       2.84, 2.82 and 2.87 mV with a reach of at least 43.1 mV. Residual
       -1.40 to +1.19 mV over the first 20 comparators. Chain at ss_0C:
       VOUT 1.19827 V, start-up 52.79 us. The rectifier and trim runs were
       stopped before their last seeds to free the cores for CI.
   * - Start-up with both comparators passive (R2)
     - ``make run-passive`` (ss_0C), commit 22371fa
     - 2026-12-21
     - Power-good asserted at 31.41 us with VRECT at 1.4734 V, and VRECT
       peaked at 1.5528 V, so the passive path reaches the release (met).
   * - Start-up with both comparators passive (R2), first cut
     - ``make run-passive`` (ss_0C), commit 1865d8b (first-cut
       comparator, new trim DAC)
     - 2026-12-21
     - Power-good asserted at 31.4 us with VRECT at 1.474 V, and VRECT
       peaked at 1.552 V, so the passive path reaches the release. The run
       itself printed 0.00 us, because its criterion took the start of the
       record as a rising edge. The criterion was corrected and the figures
       above were read from the same record with it. A rerun on the NAND
       latch revision of the comparator (commit 8ee52b4) stalled at
       0.763 V with no power-good, which is why that revision is not in
       this release (design note 1.16). Not rerun on the final commit.
   * - Chain at ss_0C on the NAND latch revision
     - ``signoff sim signoff/horvel.toml chain --corner ss_0C``,
       commit 8ee52b4
     - 2026-12-21
     - Failed. The amplitude search stopped at 1.914 V, the start-up ended
       at VRECT = 0.71 V and neither comparator turned on in the last 10
       cycles. Run time 50.7 minutes on a loaded machine.
   * - Range crossings (section 3 of the runs)
     - ``make crossings``, commit dcf73c4 (before the converter's nulling
       resistor and the clamp revision)
     - 2026-12-21
     - LDO at ss_70C, ff_0C, ff_70C_1v6, ss_lowrc and ff_highrc, 1.6 and
       1.9 V: VOUT 1.1921 to 1.2017 V, phase margin 61.8 to 64.3 degrees
       (met). Reference start-up 1.91 to 6.97 us (met). Converter loop
       44.7 to 47.4 degrees (ss_70C and ss_lowrc missed 45), and clamp loop
       14.7 to 18.0 degrees (missed), both fixed afterwards at the sign-off
       corners but not rerun at the crossings. comp_delay at the crossings
       was stopped before it finished.
   * - Latch against the time step (R16)
     - ``benches/comp_race.sp`` at tt, NAND latch revision
     - 2026-12-21
     - With a 1 ns step and trtol = 1, one closing a half-cycle for both
       switches and 0.78% reverse charge (49.8 s). With ngspice's own step
       control, closings were lost in about half the cycles (0.10%, 21.7 s).
       Not fixed.
   * - Trim sweep and residual with the new DAC (R17, R18)
     - ``signoff sim signoff/horvel.toml trim_sweep`` and ``trim
       --samples 6`` (two seed sets), first-cut comparator, commit 1352b13
     - 2026-12-21
     - tt: largest step 2.823 mV, mid-code carry 1.98 mV, reach 42.9 mV.
       ss_0C (comparator 1 only): 2.81 mV, carry 2.22 mV. ff_70C
       (comparator 1 only): 2.87 mV, carry -3.16 mV, reach 40.4 mV.
       Residual over 24 comparators: -1.42 to +1.40 mV.
   * - Chain with an unbiased comparator (R5)
     - ``make slow`` (tests/test_chain_fault.py), tt
     - 2026-12-20
     - With the production trim, the chain fails at once: the tester finds
       that comparator 1 never closes its switch (test passed). Without the
       trim (trim pins low) the run was stopped by the testbench time-out,
       then 30 minutes, before the chain's own checks ran, so that test
       failed and has to be run again with the 60-minute time-out.
   * - Chain with every trim pin low (R3)
     - ``make run-trim-low`` (ss_0C and ff_70C), commit 2bf7c54
     - 2026-12-21
     - ss_0C: VOUT 1.19836 V, start-up 53.76 us, VRECT peak 1.8126 V, one
       turn-on per half-cycle on both comparators over the last 10 cycles
       (met). ff_70C: VOUT 1.19411 V, start-up 25.29 us, VRECT peak
       1.9250 V, one turn-on per half-cycle (met).
   * - Chain with VREF 50 us late (R9)
     - ``make run-vref-late`` (tt), commit 2bf7c54
     - 2026-12-21
     - VOUT 1.19836 V, start-up 65.76 us from the first cycle (limit
       200 us), VRECT peak 1.8115 V, one turn-on per half-cycle (met).
   * - Chain with the load opening at 200 us (R4, R11)
     - ``make run-load-drop`` (ff_70C), commit b440607 (clamp with the
       slew boost)
     - 2026-12-21
     - VRECT peaked at 1.9413 V after the load opened (met, absolute
       maximum 1.95 V). Run time 15.4 minutes.
   * - Chain with the load opening at 200 us (R4, R11), before the boost
     - ``make run-load-drop`` (ff_70C), commit 2bf7c54 (before the clamp's
       slew boost)
     - 2026-12-21
     - Failed by 0.7 mV: VRECT peaked at 1.9507 V after the load opened,
       against the 1.95 V absolute maximum. Run time 40 minutes on a
       loaded machine.
   * - Chain with the load opening at 200 us (R4, R11), first attempt
     - ``make run-load-drop`` (ff_70C)
     - 2026-12-20
     - Stopped by the 30-minute testbench time-out during the start-up run,
       with no result. The amplitude for 1.9 V at 100 uA came out at
       2.85 V. The clamp alone holds a 100 uA surplus step to 1.945 V at
       ff_70C (clamp row).
   * - Rectifier with 40 mV of injected offset (R13)
     - ``make run-offset`` (ss_0C, 1.9 V, the nominal run and seeds 1 to
       5), commit 2bf7c54
     - 2026-12-21
     - Missed. +40 mV: stored codes 7 to 15, reverse charge 6.65% (nominal)
       and 6.93 to 9.17% (seeds 2 to 5), efficiency 89.0 to 90.3%. -40 mV:
       the codes reach the end of the range (-16) on most comparators, and
       the trip at the stored code then stays at up to +12.2 mV; reverse
       charge 7.65% (nominal) and 2.33 to 6.60% (seeds 2 to 5). Seed 1
       failed both signs in the amplitude search, with VRECT still rising
       at 1.846 V over the measured cycles. The 3% limit is missed for the
       same comparator delay as the reverse_charge row.
   * - Latch against the time step (R16), dynamic-node latch
     - ``benches/comp_race.sp`` at tt, ss_0C and ff_70C, commit 2bf7c54
     - 2026-12-21
     - One closing per half-cycle for both switches over cycles 2 to 10 at
       every corner, at a 1 ns cap with trtol = 1 and with ngspice's own
       step control (878, 768 and 997 time points against about 12300).
       Reverse charge over forward charge at 1 ns: 3.35%, 5.49% and
       6.71%; with the free step 0.83 to 6.42%, so runs that integrate the
       switch currents keep a 1 ns cap. An earlier run of the same deck
       with 2 ns and 5 ns caps and with trtol = 1 and no cap (commit
       a29c520) also gave one closing per half-cycle; at ss_0C the 5 ns
       cap read 2.55 uA of reverse current against 3.16 uA at 1 ns.
   * - Command testbenches at a 5 ns step against 1 ns (R16)
     - ``signoff sim signoff/horvel.toml trim --corner tt --samples 3``
       and ``chain --corner ss_0C``, commit a29c520, each once as
       committed and once on a copy with the step set to 1 ns and trtol = 1
     - 2026-12-21
     - Trim: the same codes on all six comparators at both steps, with
       trip points within 0.03 mV. Chain at ss_0C: VOUT 1.19815 V against
       1.19831 V, start-up 53.27 us at both, VRECT peak 1.8264 V against
       1.8286 V (the amplitude search ended 0.45% lower at 5 ns). Run time
       of the chain 9.9 minutes against 51 minutes on a loaded machine.
   * - Largest trim step over 40 seeds (R7)
     - ``make run-trim-seeds`` (tt), commit 69ee5db
     - 2026-12-21
     - Stopped after the nominal run and seeds 1 to 9, to free the cores
       for CI, so seeds 10 to 40 were not run. Largest step over both
       comparators 2.869 to 3.022 mV; seed 2 reaches 3.022 mV, above the
       3 mV limit that the trim_step row applies at the nominal corners.
       Reach 41.8 to 43.7 mV (at least 40 mV).
   * - Largest trim step over 40 seeds (R7), before the new DAC
     - ``make run-trim-seeds`` (tt)
     - not run
     - Not run. With the first-cut DAC, seed 25 had a carry step of
       4.2 mV (-2.53 to +1.69 mV). With the new DAC, a DC testbench of the
       DAC alone over 40 seeds gives a largest step of 3.42 mV and a carry
       sigma of 0.21 mV (comparator not included).

3. Model sweeps
===============

The model sweeps take every parameter from the block runs of one model
testbench run at tt and 1.6 V (``make run-model-sweeps``, on 2026-12-22)
and move one parameter at a time. Each sweep is compared with the
transistors at two points. The first point is the base run itself, where
the model reads 88.08% and 1.107% of reverse charge against 86.73% and
1.252% on the transistors. The base runs at 1.6 and 1.9 V were made at
commit 10a1389 and the other runs at commit 5b7a412, which differs from it
only in refusing a negative delay or gate charge. The load is the current
that the LDO draws from VRECT, and the sweep over VRECT holds the switch
resistances, trip point and delay of 1.6 V. Figures are from the schematic
with estimated wire loads.

The sweeps give the following model figures.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Swept value
     - 10 uA, 1.6 V, -10 mV, 0 ns
     - 40 uA, 1.7 V, -5 mV, 10 ns
     - 70 uA, 1.8 V, 0 mV, 20 ns
     - 100 uA, 1.9 V, +5 mV, 30 ns
   * - Efficiency against load
     - 47.14%
     - 77.24%
     - 84.67%
     - 87.83%
   * - Efficiency against VRECT
     - 88.08%
     - 88.18%
     - 88.27%
     - 88.34%
   * - Reverse charge against offset
     - 5.45%
     - 2.88%
     - 1.02%
     - 0.07%
   * - Reverse charge against delay
     - 0.00%
     - 0.46%
     - 1.75%
     - 3.86%

The second point of each sweep is compared in the following table. The
base model takes the swept value of that point and holds every other
parameter of the base run, and the own model takes every parameter from
the block runs of that point's run.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Second point (run)
     - Base model
     - Own model
     - Transistors
   * - VRECT 1.9 V (``make run-model-vrect``)
     - 88.34%, 1.21%
     - 88.01%, 1.53%
     - 86.35%, 1.71%
   * - Load 120 kOhm, 13.70 uA into the LDO (``make run-model-load``)
     - 54.89%, 2.99%
     - 54.86%, 3.21%
     - 52.17%, 3.69%
   * - Offset +9.87 mV (``make run-model-offset``)
     - 88.12%, 0.00%
     - 88.06%, 0.00%
     - 86.74%, 0.12%
   * - Offset -10.47 mV (``make run-model-offset``)
     - 87.83%, 5.72%
     - 87.86%, 5.64%
     - 86.44%, 5.99%
   * - Delay 27.34 ns, 2 pF on node E of each driver (``make run-model-delay``)
     - 87.98%, 3.22%
     - 83.05%, 3.12%
     - 81.51%, 3.16%

Every own model lies within 3 points of its transistors. At the base point
the comparators draw 6.07 uA over the measured cycles of the transistor
run against 5.43 uA in the model (4.89 uA with the switch closed and
0.54 uA of gate charge). Over the cycle they draw about 7.0 uA while both
AC nodes are below about 0.7 V, because neither tail is cut then, and the
block runs do not hold that state. This accounts for about 1 uW of the
2.9 uW that the model leaves out there. The lightest load
comes closest to the limit at 2.69 points, and the model reads its reverse
charge 0.48 points low there. The base model misses the transistor
efficiency by 6.5 points at the slowed driver, because the extra 3.3 pC
that each driver then takes per cycle is held at the base value, while its
reverse charge agrees within 0.06 points. The own row on the model's
reverse charge (at most 3%) is missed at 3.12% on the slowed-driver copy,
which is a test case and not the design. The offset points are set with
the comparators' VRECT sense moved after the production trim, and read
back by the same trip measurement that the model takes.

The bias-mirror fault was run on copies at tt to find a figure of the
model testbench that it moves past a limit (``signoff sim
signoff/horvel.toml model --corner tt --samples 0`` in each copy, commit
1ff2d66). The results are given in the following table, with the nominal
part beside them (model efficiency, model reverse charge, transistor
efficiency and reverse charge).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 42

   * - Copy
     - VRECT
     - Delay
     - Figures
   * - Nominal
     - 1.6 V
     - 15.81 ns
     - 88.08%, 1.107%, 86.73%, 1.252%
   * - Both input-stage sinks at half width
       (tests/faults/comp_bias_halved.patch)
     - 1.6 V
     - 16.91 ns
     - 89.11%, 1.230%, 88.06%, 1.377%
   * - Mirror diode XBIAS at w = 4 um and nf = 4, so every output of
       the mirror carries half (copy edited for this run)
     - 1.6 V
     - 19.77 ns
     - 89.33%, 1.875%, 88.32%, 2.025%
   * - The same copy
     - 1.9 V
     - 19.25 ns
     - 89.33%, 2.371%, 87.99%, 2.572%

Neither copy reaches 20 ns of delay or 3% of predicted reverse charge at
tt, and both raise the efficiency because the comparators draw less. The
fault is therefore not yet caught by a row of the model testbench.
