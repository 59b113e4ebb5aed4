# Horvel

Horvel is a trimmed power-recovery hard macro for a millimetre-scale implant powered by ultrasound, built on SKY130 with the 1.8 V MOS devices. A piezoelectric receiver (a 1 MHz sine behind 2.3 kOhm) drives AC1 and AC2. An active full-wave rectifier charges a 2 nF storage capacitor to VRECT (1.6 to 1.9 V, set by the source amplitude), and a PMOS-pass LDO regulates VOUT to 1.2 V for loads from 0 to 100 uA.

The rectifier is a cross-coupled NMOS pair to ground and two PMOS switches to VRECT. Each switch is driven by its own common-gate comparator, which compares its AC node with VRECT and holds the switch on only while current flows forward. The comparator's offset is trimmed at production test by a 5-bit DAC whose step is VREF times a poly resistor ratio, so the step holds over temperature. A latch lets each switch close at most once per half-cycle, a blank of 23 to 44 ns after each closing keeps the kick at turn-on from opening the switch again, and the driver is held off while the opposite AC node is high. The DAC is sign-magnitude behind its two's-complement pins, so no code draws more than fifteen and a half units. Each comparator gives an open-drain test output for the production trim, and the switch gates stay inside the core. A self-biased reference biases the comparators and the LDO and holds the LDO off until VRECT passes 1.400 V (it falls again at 1.300 V). A shunt clamp, referred to VREF, holds VRECT below its 1.95 V absolute maximum when the load drops faster than the source amplitude can follow.

The datasheet, with the pins, the electrical characteristics, the production trim and typical curves, is [doc/datasheet.rst](doc/datasheet.rst).

## 1. Block diagram

```
              +------------- rect_core -----------------------+
   2.3 kOhm   |                                               |
 ~ --/\/-- AC1 ---+---[P1]---+                                |
 1 MHz        |   |   G1 = comp A, TRIM1[4:0]                 |
              | [MN1]        |                                |
              |   X          +---------------------------- VRECT --+-- 2 nF MIM
              | [MN2]        |                                |     |
              |   |   G2 = comp B, TRIM2[4:0]                 |     +-- [clamp] shunt to VSS above 1.92 V
 ~ -------- AC2 ---+---[P2]---+                               |     |
              |                                               |   [ldo] -- VOUT 1.2 V, 100 pF
              +----------------------^------------------------+     |
                                     | bias, trim unit current,   VREF 0.6 V
                                     | power-good
               [bias_ref] beta multiplier, start-up, VREF to current
```

## 2. Results

The table below gives every row of the sign-off with its worst figure over the corners, supplies and seeds that the row names. The Schematic column is the sign-off of record: the `.ci/run` of commit 070c1fa on 2026-12-22 on a fresh clone (21.2 minutes on 8 cores, 139.2 testbench minutes, SIGNOFF PASS for signoff/horvel.toml), on the schematic with estimated wire loads. The Extracted column comes from the `.ci/run` of commit d855abb on 2026-12-22, in which signoff/horvel.toml simulated the drawn rectifier core (section 3) in place of its schematic; the other blocks stay schematic there. Rows that miss on the extracted core stand in signoff/pending under rect_core_extracted_rows.

| Row | Limit | Schematic | Extracted | Where (schematic) | Status |
|---|---|---|---|---|---|
| function_typical (chain.vout_v) | 1.164 to 1.236 V | 1.1981 V | 1.1982 V | tt | met |
| function (chain.vout_v) | 1.164 to 1.236 V | 1.1941 V | 1.1941 V | ff_70C | met |
| startup (chain.tstart_us) | at most 200 us | 57.8 us | 57.8 us | ss_0C | met |
| vrect_peak_loaded (own row) | at most 1.95 V | 1.9172 V | 1.9125 V | ff_70C | met |
| vrect_peak_unloaded (own row) | at most 1.95 V | 1.9414 V | 1.9422 V | ff_70C | met |
| efficiency (rectifier.eff_pct) | at least 70% | 82.4% | 81.7% | ff_70C, 1.9 V | met |
| efficiency_mismatch, 5 seeds | at least 70% | 81.7% | 67.07%, two seeds without a figure | tt, 1.9 V | met; missed extracted |
| efficiency_stretch | at least 80% at tt | 86.3% | 85.4% | tt, 1.9 V | met (stretch) |
| reverse_charge (rectifier.qrev_pct) | at most 3% | 1.87% | 6.67% | ss_0C, 1.9 V | met; missed extracted |
| reverse_charge_mismatch, 5 seeds | at most 3% | 1.69% | 4.11 to 6.56%, two seeds without a figure | tt, 1.9 V | met; missed extracted |
| offset_residual (trim.residual_mv), 40 seeds | within 2 mV | -1.37 mV (80 comparators) | -1.42 to +1.40 mV, seed 11 without a figure | tt | met; open extracted |
| offset_untrimmed (reported) | within 40 mV | 28.5 mV | -25.9 to +23.7 mV | tt | met (stretch) |
| trim_step (trim_sweep.step_mv) | at most 3 mV | 2.90 mV | 3.069 mV | ff_70C | met; missed extracted |
| trim_range (trim_sweep.range_mv) | at least 40 mV | 42.8 mV | 43.3 mV | ss_0C | met |
| comparator_delay (own row) | at most 20 ns | 19.51 ns | 37.01 ns | ss_0C, 1.6 V | met; missed extracted |
| core_comparator_delay (signoff/rect_core.toml, core alone) | at most 20 ns | | 36.76 ns, also in the CI run of commit 070c1fa | ss_0C | missed |
| ldo_vout_low and high, with the 20-seed rows | 1.164 to 1.236 V | 1.1793 and 1.2204 V | the same | tt seeds | met |
| ldo_phase_margin | at least 45 deg | 52.6 deg | 52.6 deg | tt, 1.9 V | met |
| bias_startup | at most 30 us | 6.97 us | 6.97 us | tt | met |
| converter_phase_margin (own row) | at least 45 deg | 53.2 deg | 53.2 deg | ff_70C | met |
| quiescent (iq.iq_ua), at the stored codes | at most 20 uA | 15.93 uA | 17.30 uA | tt, 1.9 V | met |
| quiescent_worst_code (own row) | at most 20 uA | 17.75 uA | 18.58 uA | tt, 1.9 V | met |
| clamp_surplus_peak and _large (own rows) | at most 1.95 V | 1.9351 and 1.9391 V | the same | ss_0C | met |
| clamp_phase_margin (own row) | at least 45 deg | 51.3 deg | 51.3 deg | tt | met |
| model_agreement (model.error_pts) | at most 3 points | 1.66 points | 2.11 points | tt, 1.9 V | met |
| model_reverse_charge (own row) | at most 3% | 1.53% | 4.17% | tt, 1.9 V | met; missed extracted |
| model_comparator_bias (own row) | 4.2 to 7 uA | 4.89 uA | 4.87 uA | tt, 1.6 V | met |

The planted faults are caught in the run of commit 070c1fa: the LDO Miller capacitor moved to VSS, the reference without its start-up injector, the comparators' bias sinks at half width (model_comparator_bias reads 3.57 uA) and, in signoff/rect_core.toml, a dropped via on a trim DAC leg (LVS). In the same run the rectifier testbench corrected the fine run's amplitude once for two seeds at tt and 1.9 V (design note 5.20). The model testbench at tt reads 88.1% and 1.11% (model) against 86.7% and 1.25% (transistors) at 1.6 V, and 88.0% and 1.53% against 86.3% and 1.71% at 1.9 V.

The quiescent figure is taken with the source on and no load, at the amplitude that gives the corner's VRECT, at the codes that the production trim stores, and counts the comparators, the reference with the clamp, and the LDO over the measured cycles. The own row at the end codes holds VRECT at its level with the tester's supply, because the trip point then moves by up to 45 mV. Efficiency counts the whole reference current as rectifier loss, because the comparators' bias comes through it.

The start-up of the whole macro at tt is plotted below (doc/startup_tt.png, made by doc/plots.py from the chain testbench of the CI run of commit 7800bc8, schematic).

![Start-up at tt](doc/startup_tt.png)

The trip point of both comparators over the 32 trim codes at tt, from the trim_sweep testbench of the same run, is plotted below (doc/trim_sweep_tt.png).

![Trim sweep at tt](doc/trim_sweep_tt.png)

## 3. Layout

The rectifier core (rect_core, with both comparators and their trim DACs) is drawn by Magic Tcl scripts in layout/ from the kit's device generators, with every wire at explicit coordinates: `make layout` writes build/layout/rect_core.gds. The power stage (the two switches with their well-bias devices and the cross-coupled pair, all multi-finger) sits at the top in a p-tap guard ring of its own, and the two comparators below it are mirror images, each with its trim DAC under it. The core measures 377.9 um by 171.1 um, 64,651 um² (signoff's LVS figure in the CI run of commit d855abb on 2026-12-22), and carries 3,869 fF of extracted wiring. It is plotted below (doc/rect_core_layout.png, made by doc/layout_plot.py from the GDS of commit 5e17a0d, which draws the same core).

![Rectifier core layout](doc/rect_core_layout.png)

signoff/rect_core.toml checks the drawn core in CI: Magic and KLayout DRC, LVS against the three blocks' schematics without their estimated wire capacitors, a planted fault that drops one via on a trim DAC leg (which LVS must catch), and one row on the core alone, the comparator delay with ideal bias currents (benches/core_delay.sp). The macro's rows in signoff/horvel.toml still run on the schematic with estimated wire loads. A CI run that simulated the extracted core in their place (the Extracted column above) missed reverse charge, the trim step and the comparator delay, and summed 309.8 testbench minutes against the budget of 180, so that configuration is not the sign-off yet (signoff/pending, rect_core_extracted_rows). The drawn comparator turns off about 17 ns later than the schematic, because node B and the second stage carry several fF each where the schematic estimated one (design notes 1.32, 7.28 and 7.29).

## 4. Use

Two commands set up a fresh machine and run the work. Each installs the Python packages it needs into `.venv`.

| Command | What it does |
|---|---|
| `make sim` | the whole macro at typical: production trim, amplitude search and a 150 us start-up from empty storage (chain testbench) |
| `make test` | pytest on the trim search, the measurements and the loss model, then `signoff run` on every configuration in signoff/ |

`bash .ci/run` does the same from a fresh clone, then prints each testbench's run minutes with their sum, the open items of signoff/pending and its own wall time. A command testbench's minutes are its own printed run time, and a plain deck's are the span of its run folder. The CI run of commit 070c1fa (2026-12-22, a fresh clone, SIGNOFF PASS for horvel and SIGNOFF OPEN for rect_core) took 21.2 minutes on 8 cores and summed 139.2 testbench minutes against a budget of 180: rectifier 47.3, trim 22.9, chain 15.3, iq 10.2, unloaded 8.8, model 8.8, trim_sweep 7.1, comp_delay 6.3, ldo 3.1, clamp 1.5, bias 1.4, clamp_loop 1.1, core_delay 0.7, and 4.8 for the fault reruns. The CI run of commit eaa0459 (2026-12-22, a fresh clone, the same verdicts and the same worst figures after a change that only shares code between two testbenches) took 23.0 minutes and summed 150.8 testbench minutes: rectifier 48.5, trim 26.1, chain 15.6, iq 11.7, model 10.1, unloaded 9.6, trim_sweep 7.8, comp_delay 7.0, ldo 3.8, clamp 1.8, bias 1.5, clamp_loop 1.1, core_delay 0.9, and 5.4 for the fault reruns. The run of commit d855abb with the extracted core summed 309.8 minutes in 45.1 minutes, with other runs on the machine. The CI run of commit 6c74ab7 (2026-12-22, a fresh clone, a change to documents only, so the circuits and testbenches of eaa0459; the same verdicts) took 49.1 minutes on 8 cores of another machine, with no other run of the project beside it, and summed 328.5 testbench minutes: rectifier 118.5, trim 57.4, chain 38.3, iq 23.4, model 19.7, unloaded 18.2, trim_sweep 16.8, comp_delay 10.9, ldo 5.7, clamp 3.0, bias 3.0, clamp_loop 2.1, core_delay 1.9, and 9.6 for the fault reruns. Each testbench took 1.5 to 2.5 times its minutes of the eaa0459 run (2.2 times in sum), so on a machine of that speed the sum is past the budget of 180 and a two-core run would pass 120 minutes; this is not yet mended.

Runs outside CI are make targets, and their results go into doc/runs.rst. They are listed in the following table.

| Target | Run |
|---|---|
| `make layout` | draws the rectifier core from layout/ into build/layout/rect_core.gds (also run by `make test` before sign-off) |
| `make run-passive` | start-up at ss_0C of a copy whose comparators have no bias, which must still reach the power-good release |
| `make run-trim-low` | chain with every trim pin low at ss_0C and ff_70C |
| `make run-vref-late` | chain with VREF 50 us late |
| `make run-load-drop` | chain whose load opens at 200 us, VRECT held at or below 1.95 V |
| `make run-offset` | rectifier at ss_0C and 1.9 V, nominal and five seeds, with the comparator farther out brought to an untrimmed offset of +40 and of -40 mV |
| `make run-trim-seeds` | trim sweep over 40 mismatch seeds |
| `make run-rectifier-seeds` | rectifier at ss_0C and ff_70C, 1.9 V, nominal and five seeds |
| `make run-bias-loss` | one comparator's bias cut at a steady VRECT at tt and ss_0C, whose switch must stay open |
| `make run-model-sweeps` | the loss model from one block run against the transistors at two points each: efficiency against load and VRECT, reverse charge against offset and delay |
| `make crossings` | the short testbenches at the crossings of the specification's ranges (runs/crossings.toml) |
| `make slow` | the chain against a copy with one comparator unbiased |

## 5. Tools

The flow needs the tools below on PATH.

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread a run: the decks in batch mode, the command testbenches in pipe mode with one session a netlist |
| signoff | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means items of signoff/pending are still open |
| SKY130 PDK (sky130A under `$PDK_ROOT`) | device models, and the Magic technology and device generators |
| Magic 8.3 | draws the core from layout/ in batch (`make layout`), and extracts it for signoff |
| netgen, KLayout | LVS and DRC inside signoff |
| Python 3 with venv | the horvel package (trim procedure, command testbenches, measurements), numpy and pytest |

## 6. Ports

The macro ports are listed in the following table. Logic inputs are 1.2 V CMOS levels driven by the host from VOUT. VREF must come from a reference powered from VRECT.

| Port | Direction | Range | Function |
|---|---|---|---|
| AC1, AC2 | analog in | source peak about 2.45 V (1.6 V point) to 2.8 V (1.9 V point) at 100 uA | piezoelectric receiver terminals |
| VRECT | supply out | 1.6 to 1.9 V, 1.95 V absolute maximum | rectified supply, storage capacitor inside the macro |
| VOUT | supply out | 1.2 V, 0 to 100 uA | regulated output, 100 pF inside the macro |
| VREF | analog in | 0.6 V | LDO and trim reference |
| TRIM1[4:0], TRIM2[4:0] | logic in | 0 or VOUT | static trim codes, two's complement with a half-step offset |
| G1, G2 | open-drain out | pulled up by the tester, at most VRECT | comparator test outputs, low while the switch is on, for trim and test |
| VSS | ground | | substrate and ground |

## 7. Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block: trim_dac, comp, rect_core, bias_ref, ota, ldo, clamp, horvel; trim_dac, comp and rect_core are also the schematic that LVS compares with the drawn core |
| layout/ | Magic Tcl scripts that draw the rectifier core from the kit's device generators: common.tcl (helpers), trim_dac.tcl, comp.tcl and rect_core.tcl; `make layout` writes build/layout/rect_core.gds |
| benches/ | plain ngspice testbench decks: ldo, bias (with the converter loop), clamp_dc, clamp_loop (the clamp loop gain), comp_delay, bias_loss (outside CI) and comp_race (the latch against the time step, outside CI), with refload.spice, the reference and its loads for both clamp decks |
| runs/ | configurations for runs outside CI: the crossing corners and the bias-loss testbench |
| horvel/ | Python package: production trim (trim.py), command testbenches (chain, unloaded, rectifier, trim, trim_sweep, iq, model), measurements, and the rectifier loss model (model.py) |
| signoff/ | sign-off configurations (horvel.toml for the macro's rows, rect_core.toml for the drawn core's DRC, LVS and its own row), the locked limits and the pending list |
| tests/ | pytest, with own inputs in tests/cases (among them the passive start-up patch) and planted test bugs in tests/faults |
| doc/ | datasheet, design review record, design notes, the runs record, the datasheet plots (made by doc/plots.py with `make plots`) and the layout plot (made by doc/layout_plot.py) |
