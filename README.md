# WAVSTEP

WAVSTEP is a second-order incremental switched-capacitor ADC on IHP SG13G2 that an accelerator die's
power manager uses to read its rails. Both integrators are reset before every conversion, the input
is sampled in each of P loop cycles, and the 16-bit result is a matched-filter sum of the loop's
3-bit decisions. The FINE pin selects P = 16 (1.11 MS/s at a 20 MHz clock) or P = 32 (588 kS/s).
The converter uses sg13_lv devices on a 1.08 to 1.32 V supply from 0 to 100 C, with a +-0.6 V
differential full scale set by the reference pins.

## Block diagram

```
            VREFP VREFN VCM                                  IBIAS
                 |                                             |
  INP ---+  +----------+  x1  +----------+  x2  +-----------+  +--------+
         +->| int1     |----->| int2     |----->| flash     |  | bias   |--> OTA bias
  INN ---+  | Cs1 Cdac1|      | Cs2 Cdac2|      | 7 x Strong|  +--------+
            | OTA1 Ci1 |      | OTA2 Ci2 |      | ARM, rsil |
            +----^-----+      +----^-----+      | ladder,   |
                 |   DAC selects   |            | DAC drive |--+ D1..D7
                 +-----------------+------------+-----------+  |
  CLK --> clkgen: PHI1, PHI1E, PHI2, TOPCM, TOPSUM, RESET2,     |
          COMPCLK, latched RESET, FORCE, FORCEVAL               v
                 ^                                     +----------------+
                 +------ RESET FORCE FORCEVAL ---------| logic (RTL):   |--> DATA[15:0]
  RST_N START FINE ----------------------------------->| control and    |--> VALID
                                                       | decimator      |
                                                       +----------------+
```

The loop follows the cascade-of-integrators structure of "A Nyquist-Rate Pipelined Oversampling A/D
Converter" (Paul and Lee, IEEE Journal of Solid-State Circuits, December 1999, Section II.A), with
b1 = a1 = 1/2 and c1 = a2 = 1, and its matched-filter decimation (Section II.B) in integers.

## Results

Every figure below comes from `signoff run signoff/wavstep.toml` and `signoff run
signoff/wavstep_int1.toml` on the working tree of commit f6ef2eb, where the circuits and benches
were as committed. That run lost offset sample 16 to a stop in the power-up, and the figures of
that sample come from a hand run of the same deck with the shunt of commit dfee7eb. The clean-clone
CI run on dfee7eb, which we stopped once `convert16`, `convert32`, `settle` and 6 offset samples had
run, gave the same figures wherever both runs gave one, and in it input 3 of `convert16` at
slow_hot stopped in the power-up. Simulation cost says which deck change came after these runs.

"extracted" means that the first integrator is simulated from the capacitance extraction of its layout, with every other block
from its schematic; the whole-core benches and `settle` use it. "schematic" means transistor-level
simulation of the xschem schematics with estimated wire loads. The offset row is taken on the same
netlists as the whole-core benches, so its first integrator is extracted too. No model exists yet.

| Row | Limit | Result | Worst corner | View | Bench |
|---|---|---|---|---|---|
| dc_linearity | at most 2 LSB at 10 bits | 0.21 tt, 0.14 slow_hot, 0.38 slow_cold, 0.33 fast_cold | slow_cold | extracted | `convert16` |
| conversion_tt | at most 2 LSB at 12 bits, tt | 0.04 LSB | tt | extracted | `convert32` |
| settling (both configurations) | at most 20 ns to 0.1 % | 7.5 tt, 17.3 slow_hot, 19.1 slow_cold, 13.5 fast_cold (13.3 in the drawn block's configuration) | slow_cold | extracted | `settle` |
| offset | +-5 mV at mean +- 3 sigma, 16 samples, tt | mean +0.18 mV, sigma 1.26 mV, so +3.96 and -3.61 mV (sample 16 from a hand run, see below) | tt | extracted | `offset` |
| power | at most 2.4 mW, tt | 1.61 mW (1.33 slow_hot, 1.28 slow_cold, 1.98 fast_cold) | tt | extracted | `convert16` |
| int1_dm_stability | at least 60 deg | 66.1 tt, 69.1 slow_hot, 70.5 slow_cold, 61.5 fast_cold | fast_cold | schematic | `stability` |
| int2_dm_stability | at least 60 deg | 78.2 tt, 78.4 slow_hot, 81.5 slow_cold, 75.8 fast_cold | fast_cold | schematic | `stability` |
| int1_cm_stability | at least 45 deg | 55.7 deg | fast_cold | schematic | `stability` |
| int2_cm_stability | at least 45 deg | 52.2 deg | fast_cold | schematic | `stability` |
| int1_reset_stability (project) | at least 45 deg | 59.9 deg | slow_cold | schematic | `stability` |
| int2_reset_stability (project) | at least 45 deg | 62.4 deg | fast_cold | schematic | `stability` |
| startup | at most 20 mV | 11.5 tt, 13.4 slow_hot, 5.6 slow_cold, 13.1 fast_cold, all from the second integrator | slow_hot | extracted | `startup` |
| clkgen_late_controls, clkgen_force_margin (project) | late controls act as intended, margin at least 1 ns | all four corners, margin 14.1 ns at fast_cold | fast_cold | schematic | `clkgen` |
| settle_cm1, settle_cm2 (project) | at most 20 mV | first -9.1 tt, 4.1 slow_hot, -1.5 slow_cold, -10.8 fast_cold; second 4.1 mV at most | fast_cold | extracted | `settle` |
| startup_cm1, startup_cm2 (project) | at most 20 mV | first 7.7 mV, second 13.4 mV at most | tt, slow_hot | extracted | `startup` |
| convert16_cm1, convert32_cm1 (project) | at most 20 mV | 6.1 tt, 5.4 slow_hot, 16.2 slow_cold, 1.8 fast_cold at P = 16, 6.0 mV at P = 32 | slow_cold | extracted | `convert16`, `convert32` |
| offset_cm1 (project) | at most 20 mV in every sample | **missed** in 3 of 16 samples: 30.7 mV (sample 2), -21.9 (13) and -28.5 (16) | tt | extracted | `offset` |
| convert16_cm2, convert32_cm2, offset_cm2 (project) | at most 20 mV | 12.0 mV at most (offset, tt) | | extracted | whole-core benches |
| ota1_offset_sigma (project) | at most 0.35 mV, tt | **0.487 mV (missed)**, 30 samples | tt | schematic | `ota_offset` |
| ota2_offset_sigma (project) | at most 0.6 mV, tt | 0.515 mV, 30 samples | tt | schematic | `ota_offset` |
| sndr_coarse, sndr_fine, sfdr_fine, model_agreement | | not built | | model | |
| logic rows | | not built | | | |

The five P = 16 codes at tt were -26822, -13290, 512, 14386 and 26822, against -26815, -13277, 512,
14368 and 26815 from the ideal floating-point loop. The RTL decimator's DATA words equalled the
Python filter's codes in every conversion (data_mismatches = 0).

The first integrator as drawn passes DRC and LVS (199 devices, 48 ports). Its notes are in
doc/int1_layout.rst, and its picture is doc/wavstep_int1_layout.png. The CMFB's sense network is
drawn as a mirrored group and its bias nets run between quiet neighbours, because the first drawing
weighted OUTN 8 % more than OUTP in the CMFB's sense and read x1 as common mode (doc/failures.rst,
"First integrator common mode from the drawn CMFB wiring"). That change brought the first
integrator's common mode within the project's 20 mV rows in `settle`, `startup`, `convert16` and
`convert32`, and slowed settling at fast_cold from 10.3 to 13.5 ns and at slow_cold from 18.6 to
19.1 ns.

Every row that is not met stands in `signoff/pending` with its figure. The first integrator's common mode at the final decision still leaves
the 20 mV row in three of the 16 offset samples, where the input sits at VCM and x1 is small, so
mismatch and not the signal moves it. We have not yet found which devices do.

The plan's block budgets that the design misses, none of them a row of the specification:

- First integrator settling 17.3 ns at slow_hot and 19.1 ns at slow_cold against 15 ns (extracted,
  `settle`).
- OTA1 crossover 77.9 MHz at slow_hot against 81 MHz (`stability`).
- Static common-mode error above 5 mV: the first integrator up to 10.8 mV in `settle` and the
  second up to 13.4 mV in `startup`, whose common mode moves with the phase (doc/failures.rst).
- Common mode within 5 mV within 10 cycles: neither integrator stays within 5 mV in `startup` or
  `settle` at any corner. The whole-core benches give five reset cycles, the cycles that OTA1's
  common mode needed to come within 5 mV on the schematic.
- Offset sigma at most 1.0 mV: sigma 1.26 mV over the 16 offset samples, up from 0.93 mV before the CMFB
  wiring change and the second OTA's resize. The new spread is not split yet.
- OTA2's own settling to 1 % in 20 ns is not measured alone. Its crossover at slow_hot fell from
  35.3 to 31.9 MHz with the offset resize.

## Set-up and use

Two commands do all the set-up on a fresh machine with the tools of this project's machine image
(ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, the IHP kit under `PDK_ROOT`, and
`signoff`):

| Command | What it does |
|---|---|
| `make convert` | installs the Python packages, netlists the schematics, draws the first integrator, compiles the logic, and runs the five DC conversions of the whole core at typical with P = 16, printing each code and the DC error |
| `make test` | the same set-up, then the pytest tests of the reference loop, filter, measurements and bench command |

`signoff` is the project's sign-off tool and is needed to run any bench. `make signoff` runs
`signoff run` on both configurations, `signoff/wavstep.toml` (the converter, kind models) and
`signoff/wavstep_int1.toml` (the drawn first integrator, kind analog), which is what CI runs. The
last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list. While working, one bench at one corner is run with
`signoff sim signoff/wavstep.toml BENCH --corner tt`.

Runs too long for CI are make targets. Their results are recorded, failures too.

| Target | Run |
|---|---|
| `make layout`, `make picture` | draws the first integrator into build/layout and extracts it (Magic, capacitance only, its fingers merged into devices), and writes its picture into doc/ |
| `make crossed` | each block's shortest bench at the four crossings of the specification's ranges, into doc/crossed_corners.rst |
| `make startup-forced` | start-up from outputs and summing nodes forced to either rail, at slow_cold and fast_cold |
| `make solver-check` | the whole-core benches with and without the looser solver setting at every corner that they run, and `startup` at both settings at every corner (`make solver-check-blocks`) |
| `make transfer-top` | transistor and ideal codes from 0.49 to 0.54 V at tt, both modes |
| `make offset-breakdown` | both integrators' own offsets over 16 mismatch samples; `corners/offset_breakdown.toml` also holds the OTA splits by mismatch group |

The Python measurement code needs numpy, scipy and pytest from PyPI (`requirements.txt`).

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: sampling networks, DACs, DAC drivers, OTAs, comparator, ladder, clock generator, bias |
| `netlist/` | SPICE above the leaves: both integrators, the flash and the core |
| `layout/` | the Magic scripts that draw and extract the first integrator, the finger merge of its extraction, and KLayout helpers |
| `rtl/` | the conversion control and decimator in SystemVerilog, co-simulated in ngspice through d_cosim |
| `benches/` | ngspice decks of the benches |
| `wavstep/` | Python reference loop, integer filter, measurements, the whole-core bench commands and the crossed-corner report |
| `tests/` | pytest tests, with the planted faults in `tests/faults/`; `tests/cases/` holds inputs that the project writes itself |
| `signoff/` | both sign-off configurations, the locked limits and the pending list |
| `corners/` | configurations of the recorded make targets, kept out of CI |
| `doc/` | design failures, the design review table, the first integrator's layout and the crossed corners |

## Simulation cost

The whole core has about 1 300 MOS devices with the first integrator extracted (1 000 with its
schematic). The whole-core benches run gear with a 1 ns print step, at reltol 1e-4 through the
power-up and at 1e-3 from one cycle after the 20 ns supply ramp. Each conversion starts from that
ramp and five reset cycles, so a P = 16 conversion simulates 23 cycles and a P = 32 conversion 39.
`startup` runs gear at 1e-3 with a 1 ns print step, and `settle` takes steps of up to 0.2 ns.

No whole `.ci/run` has passed on the last commit. The clean-clone run on commit dfee7eb, which
loosened the whole-core decks from the start of the ramp and shunted every node by 1 TOhm, lost
input 3 of `convert16` at slow_hot to "timestep too small" at 12.3 ns, and we stopped it before the
offset samples had finished. The working-tree run of signoff/wavstep.toml on commit f6ef2eb, without
the shunt, took 64 minutes and 409 CPU minutes (user time) on eight cores and lost offset sample 16
the same way (doc/failures.rst, "Power-up stops of the whole core at reltol 1e-3"). The last commit
runs the power-up at 1e-4. Every whole-core deck of the CI run, five inputs at four corners for
P = 16, five at tt for P = 32 and the 16 offset samples, ran through to 150 ns with it, and two
whole conversions (input 3 at slow_hot and offset sample 16) ran to the end. A whole CI run on it
is the first thing to do next. The plan's budget is 200 CPU minutes and 35 minutes on eight cores,
so CI still misses it by about a factor of two, and on a machine with two cores it would not land
within 120 minutes. The budget is an open item in `signoff/pending`.

CPU time of each bench, from the ngspice processes of the clean-clone CI run on dfee7eb (to a few
seconds) and, where marked, from other runs of the same decks:

| Bench | Runs | CPU time |
|---|---|---|
| `convert16` | 4 corners x 5 conversions | 162 min, 8.1 min a conversion |
| `convert32` | 5 conversions at tt | 70 min, 14 min a conversion |
| `offset` | 16 samples at tt | 8.5 min a sample from the 6 that finished, so about 136 min |
| `settle` | 4 corners in each configuration | 5.9 min a corner, 47 min for both |
| `startup` | 4 corners | 6 to 8 min a corner (make solver-check-blocks), about 28 min |
| `clkgen`, `stability`, `ota_offset`, faults, DRC, LVS | | about 20 min together in the CI run before |

A whole-core cycle costs about 21 CPU seconds, twice the plan's 10 s. doc/failures.rst, "Whole-core
cost after the start-up and layout changes", shows where the time goes (each CLK edge starts about
4 ns of 50 ps steps) and the settings tried. None of them halves the cost.

`make solver-check-blocks` ran `settle` and `startup` at both settings at every corner, on the
circuits just before the first integrator's CMFB wiring changed (the second OTA's resize was in).
`settle` now takes steps of up to 0.2 ns and reads its waveform interpolated to 50 ps, against
steps held to 50 ps. `startup` now runs gear at reltol 1e-3 against 1e-4, both with a 1 ns print
step (the CI run before used 1e-4 with 0.5 ns). Each cell gives the loose figure, then the tight.

| Bench | Figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| `settle` | settle_ns | 10.34, 10.29 | 15.50, 15.55 | 18.555, 18.558 | 10.36, 10.26 |
| `settle` | cm1_error_mv | -28.62, -28.59 | -9.87, -9.83 | -17.06, -17.04 | -30.65, -30.68 |
| `startup` | cm1_error_mv | 4.07, 4.17 | 8.38, 8.56 | 3.12, 3.25 | 9.59, 9.86 |
| `startup` | cm2_error_mv | 11.61, 11.63 | 13.35, 13.47 | 5.35, 5.29 | 13.77, 13.80 |

Settling agrees within 0.10 ns, inside the 0.2 ns that a looser setting may move it, and the common
modes within 0.27 mV, inside the 0.5 mV (a tenth of the plan's 5 mV budget) that we allow them. A
`settle` run took about 5 minutes against 7, and a `startup` run about 7 against 15 to 17 (wall time
of single-threaded runs on a loaded machine).

The whole-core part of `make solver-check` has not been run on the present circuits.
