# Horvel

Horvel is a trimmed power-recovery hard macro for a millimetre-scale implant powered by ultrasound, built on SKY130 with the 1.8 V MOS devices. A piezoelectric receiver (a 1 MHz sine behind 2.3 kOhm) drives AC1 and AC2. An active full-wave rectifier charges a 2 nF storage capacitor to VRECT (1.6 to 1.9 V, set by the source amplitude), and a PMOS-pass LDO regulates VOUT to 1.2 V for loads from 0 to 100 uA.

The rectifier is a cross-coupled NMOS pair to ground and two PMOS switches to VRECT. Each switch is driven by its own common-gate comparator, which compares its AC node with VRECT and holds the switch on only while current flows forward. The comparator's offset is trimmed at production test by a 5-bit DAC whose step is VREF times a poly resistor ratio, so the step holds over temperature. A latch lets each switch close at most once per half-cycle. A self-biased reference biases the comparators and the LDO and holds the LDO off until VRECT passes about 1.45 V. A shunt clamp, referred to VREF, holds VRECT below its 1.95 V absolute maximum when the load drops faster than the source amplitude can follow.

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

The table below gives each row of the specification with its worst figure over the corners. Every figure comes from the schematic with estimated wire loads (no layout is extracted yet), from the whole `signoff run` of the CI run of 2026-12-20 (77 minutes, on the configuration before offset_residual was added to the pending list). Rows that are not met stand in signoff/pending with their reasons.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| function_typical (chain.vout_v) | 1.164 to 1.236 V | 1.1984 V | tt | schematic, CI | met |
| function (chain.vout_v) | 1.164 to 1.236 V | 1.1940 V | ff_70C | schematic, CI | met |
| startup (chain.tstart_us) | at most 200 us | 49.8 us | ss_0C | schematic, CI | met |
| efficiency (rectifier.eff_pct) | at least 70% | 77.7% | ff_70C, 1.9 V | schematic, CI | met |
| efficiency_mismatch, 5 seeds | at least 70% | 87.2% | tt, 1.9 V | schematic, CI | met |
| efficiency_stretch | at least 80% at tt | 87.1% | tt, 1.9 V | schematic, CI | met (stretch) |
| reverse_charge (rectifier.qrev_pct) | at most 3% | 10.4% | ss_0C, 1.9 V | schematic, CI | not met |
| reverse_charge_mismatch, 5 seeds | at most 3% | 7.0% | tt, 1.9 V | schematic, CI | not met |
| offset_residual (trim.residual_mv) | within 2 mV, 40 seeds | -2.50 mV (seed 25), others -1.88 to +1.40 mV | tt | schematic, CI | not met |
| offset_untrimmed (reported) | within 40 mV | -17.8 to +31.9 mV | tt | schematic, CI | met (stretch) |
| trim_step (trim_sweep.step_mv) | at most 3 mV | 3.38 mV | ff_70C | schematic, CI | not met |
| trim_range (trim_sweep.range_mv) | at least 40 mV | 40.3 mV | ff_70C | schematic, CI | met |
| ldo_vout_low and high | 1.164 to 1.236 V | 1.1937 and 1.2016 V | ff_70C and tt | schematic, CI | met |
| ldo_vout with mismatch, 20 seeds | 1.164 to 1.236 V | 1.1827 and 1.2167 V | tt | schematic, CI | met |
| ldo_phase_margin | at least 45 deg | 62.6 deg | tt, 1.9 V | schematic, CI | met |
| bias_startup | at most 30 us | 1.04 us | tt | schematic, CI | met |
| quiescent (iq.iq_ua) | at most 20 uA | 13.7 uA | tt, 1.9 V | schematic, CI | met |
| model_agreement | within 3 points | none | | model not written yet | open |
| clamp_surplus_peak (own row) | at most 1.95 V | 1.945 V | ff_70C | schematic, CI | met |

The quiescent figure is taken with the source on and no load, at the amplitude that gives the corner's VRECT, and counts the comparators, the reference with the clamp, and the LDO over 10 whole cycles. Efficiency counts the whole reference current as rectifier loss, because the comparators' bias comes through it.

The start-up of the whole macro at tt is plotted below (doc/startup_tt.png, made by doc/plots.py from the chain testbench).

![Start-up at tt](doc/startup_tt.png)

The trip point of both comparators over the 32 trim codes at tt, from the trim_sweep testbench, is plotted below (doc/trim_sweep_tt.png).

![Trim sweep at tt](doc/trim_sweep_tt.png)

## 3. Use

Two commands set up a fresh machine and run the work. Each installs the Python packages it needs into `.venv`.

| Command | What it does |
|---|---|
| `make sim` | the whole macro at typical: production trim, amplitude search and a 250 us start-up from empty storage (chain testbench) |
| `make test` | pytest on the trim search and the measurements, then `signoff run` on every configuration in signoff/ |

`bash .ci/run` does the same from a fresh clone and prints the open items of signoff/pending and its own wall time. The last whole run took 77 minutes on 8 cores, because the comparator's one-pulse latch needs a 1 ns maximum time step, and the 250 us chain start-up alone runs 40 to 45 minutes. Runs outside CI are make targets (`make runs`, `make slow`), and their results go into doc/runs.rst.

## 4. Tools

The flow needs the tools below on PATH.

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, in batch mode, one thread a run |
| signoff | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means items of signoff/pending are still open |
| SKY130 PDK (sky130A under `$PDK_ROOT`) | device models |
| Python 3 with venv | the horvel package (trim procedure, command testbenches, measurements), numpy and pytest |

## 5. Ports

The macro ports are listed in the following table. Logic inputs are 1.2 V CMOS levels driven by the host from VOUT. VREF must come from a reference powered from VRECT.

| Port | Direction | Range | Function |
|---|---|---|---|
| AC1, AC2 | analog in | source peak about 2.4 V (1.6 V point) to 2.75 V (1.9 V point) at 100 uA | piezoelectric receiver terminals |
| VRECT | supply out | 1.6 to 1.9 V, 1.95 V absolute maximum | rectified supply, storage capacitor inside the macro |
| VOUT | supply out | 1.2 V, 0 to 100 uA | regulated output, 100 pF inside the macro |
| VREF | analog in | 0.6 V | LDO and trim reference |
| TRIM1[4:0], TRIM2[4:0] | logic in | 0 or VOUT | static trim codes, two's complement with a half-step offset |
| G1, G2 | analog out | 0 to VRECT | switch gates, for trim and test |
| VSS | ground | | substrate and ground |

## 6. Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block: trim_dac, comp, rect_core, bias_ref, ota, ldo, clamp, horvel |
| benches/ | plain ngspice testbench decks (ldo, bias, clamp) |
| horvel/ | Python package: production trim, command testbenches, measurements |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest, with own inputs in tests/cases and planted test bugs in tests/faults |
| doc/ | design review record, design notes, the runs record and the datasheet plots (made by doc/plots.py with `make plots`) |
