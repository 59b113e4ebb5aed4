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
   * - Chain with an unbiased comparator (R5)
     - ``make slow`` (tests/test_chain_fault.py), tt
     - 2026-12-20
     - With the production trim, the chain fails at once: the tester finds
       that comparator 1 never closes its switch (test passed). Without the
       trim (trim pins low) the run was stopped by the testbench time-out,
       then 30 minutes, before the chain's own checks ran, so that test
       failed and has to be run again with the 60-minute time-out.
   * - Chain with every trim pin low (R3)
     - ``make run-trim-low`` (ss_0C and ff_70C)
     - not run
     - not run yet
   * - Chain with VREF 50 us late (R9)
     - ``make run-vref-late`` (tt)
     - not run
     - not run yet
   * - Chain with the load opening at 200 us (R4, R11)
     - ``make run-load-drop`` (ff_70C)
     - 2026-12-20
     - Stopped by the 30-minute testbench time-out during the start-up run,
       with no result. The amplitude for 1.9 V at 100 uA came out at
       2.85 V. The clamp alone holds a 100 uA surplus step to 1.945 V at
       ff_70C (clamp row).
   * - Rectifier with 40 mV of injected offset (R13)
     - ``make run-offset`` (ss_0C, 1.9 V)
     - not run
     - not run yet
   * - Largest trim step over 40 seeds (R7)
     - ``make run-trim-seeds`` (tt)
     - not run
     - Not run yet. The trim testbench in CI reads the trip points at
       codes -1 and 0 of every seed, and at seed 25 comparator 1 has a
       carry step of 4.2 mV (-2.53 to +1.69 mV), which makes that seed miss
       the offset_residual row.
