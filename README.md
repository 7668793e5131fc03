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

Every figure below comes from the clean-clone CI run (`.ci/run`) on commit 8e8b82c, which ran
`signoff run signoff/wavstep.toml` and `signoff run signoff/wavstep_int1.toml` whole.

"extracted" means that the first integrator is simulated from the capacitance extraction of its
layout, with every other block from its schematic; the whole-core benches and `settle` use it.
"schematic" means transistor-level simulation of the xschem schematics with estimated wire loads.
The offset row is taken on the same netlists as the whole-core benches, so its first integrator is
extracted too. No model exists yet.

| Row | Limit | Result | Worst corner | View | Bench |
|---|---|---|---|---|---|
| dc_linearity | at most 2 LSB at 10 bits | 0.33 tt, 0.14 slow_hot, 0.44 slow_cold, 0.33 fast_cold | slow_cold | extracted | `convert16` |
| conversion_tt | at most 2 LSB at 12 bits, tt | 0.15 LSB | tt | extracted | `convert32` |
| settling (both configurations) | at most 20 ns to 0.1 % | 7.0 tt, 17.0 slow_hot, 19.0 slow_cold, 13.2 fast_cold (7.0, 17.1, 19.0 and 13.1 in the drawn block's configuration) | slow_cold | extracted | `settle` |
| offset | +-5 mV at mean +- 3 sigma, 16 samples, tt | mean +0.05 mV, sigma 1.32 mV, so +4.02 and -3.92 mV | tt | extracted | `offset` |
| power | at most 2.4 mW, tt | 1.66 mW (1.36 slow_hot, 1.31 slow_cold, 2.03 fast_cold) | tt | extracted | `convert16` |
| int1_dm_stability | at least 60 deg | 66.1 tt, 69.1 slow_hot, 70.5 slow_cold, 61.5 fast_cold | fast_cold | schematic | `stability` |
| int2_dm_stability | at least 60 deg | 78.2 tt, 78.4 slow_hot, 81.5 slow_cold, 75.8 fast_cold | fast_cold | schematic | `stability` |
| int1_cm_stability | at least 45 deg | 59.4 deg | fast_cold | schematic | `stability` |
| int2_cm_stability | at least 45 deg | 52.2 deg | fast_cold | schematic | `stability` |
| int1_reset_stability (project) | at least 45 deg | 59.9 deg | slow_cold | schematic | `stability` |
| int2_reset_stability (project) | at least 45 deg | 62.4 deg | fast_cold | schematic | `stability` |
| startup | at most 20 mV | 11.2 tt, 13.3 slow_hot, 5.9 slow_cold, 12.8 fast_cold | slow_hot | extracted | `startup` |
| clkgen_late_controls, clkgen_force_margin (project) | late controls act as intended, margin at least 1 ns | all four corners, margin 14.1 ns at fast_cold | fast_cold | schematic | `clkgen` |
| settle_cm1, settle_cm2 (project) | at most 20 mV | first -9.7 tt, 1.6 slow_hot, -1.9 slow_cold, -10.6 fast_cold; second 4.0 mV at most | fast_cold | extracted | `settle` |
| startup_cm1, startup_cm2 (project) | at most 20 mV | first 9.3 mV, second 13.3 mV at most | fast_cold, slow_hot | extracted | `startup` |
| convert16_cm1, convert32_cm1 (project) | at most 20 mV | -5.3 tt, 5.8 slow_hot, -11.6 slow_cold, -3.8 fast_cold at P = 16, -5.2 mV at P = 32 | slow_cold | extracted | `convert16`, `convert32` |
| offset_cm1 (project) | at most 20 mV in every sample | **missed** in 1 of 16 samples: -21.6 mV (sample 3); the others 19.3 mV at most | tt | extracted | `offset` |
| convert16_cm2, convert32_cm2, offset_cm2 (project) | at most 20 mV | 11.6 mV at most (offset, tt) | | extracted | whole-core benches |
| ota1_offset_sigma (project) | at most 0.35 mV, tt | **0.487 mV (missed)**, 30 samples | tt | schematic | `ota_offset` |
| ota2_offset_sigma (project) | at most 0.6 mV, tt | 0.515 mV, 30 samples | tt | schematic | `ota_offset` |
| sndr_coarse, sndr_fine, sfdr_fine, model_agreement | | not built | | model | |
| logic rows | | not built | | | |

The five P = 16 codes at tt were -26856, -13290, 512, 14386 and 26822, against -26815, -13277, 512,
14368 and 26815 from the ideal floating-point loop. The RTL decimator's DATA words equalled the
Python filter's codes in every conversion (data_mismatches = 0).

Since that run the whole-core decks convert back to back after one power-up (Simulation cost). At
tt, in the order -0.243, +0.4908, +0.0095, -0.4908, +0.263 V, they give:

| Bench | Codes from -0.4908 to +0.4908 V | dc_error_lsb | vdda_mw | cm1, cm2 error |
|---|---|---|---|---|
| `convert16` | -26822, -13290, 523, 14354, 26822 | 0.29 at 10 bits | 1.655 | -5.46, +4.76 mV |
| `convert32` | -26871, -13309, 523, 14380, 26858 | 0.59 at 12 bits | 1.657 | -5.28, +4.74 mV |

DATA equalled the filter's code in every conversion. The +0.0095 V conversion follows +0.4908 V and
reads 523 in both modes. After +0.0095 V it reads 512 at P = 16 and 517 at P = 32 (`make memory`),
so the memory of the reset moves it by 0.17 LSB at 10 bits and 0.38 LSB at 12 bits. Each reset
left 0.28 to 0.31 % of x1 after the conversions that ended above 200 mV.

`make memory` on the present 4/8 um reset switch, in LSB at 10 bits for P = 16 and 12 bits for
P = 32, and the share of x1 that the reset leaves after a full-scale conversion:

| Run | +0.0095 V after +0.4908 V, from after itself | after -0.4908 V | x1 left |
|---|---|---|---|
| P = 16, slow_cold | +10.875 LSB (1208 against 512) | -11.531 LSB | 7.57 and 7.90 % |
| P = 16, tt | +0.172 LSB | 0 | 0.28 and 0.27 % |
| P = 32, slow_cold | +22.312 LSB (874 against 517) | -22.188 LSB | 7.81 and 8.13 % |
| P = 32, tt | +0.375 LSB | -0.812 LSB | 0.28 and 0.28 % |

Design review R14 allows 0.1 % and 0.2 LSB at 12 bits, so every run misses it (doc/failures.rst,
"Memory between conversions").

The first integrator as drawn passes DRC and LVS (199 devices, 48 ports). Its notes are in
doc/int1_layout.rst, and its picture is doc/wavstep_int1_layout.png. The benches simulate the
extraction that `make layout` makes, with the fingers of each device merged (Simulation cost). The CMFB's sense network is
drawn as a mirrored group and its bias nets run between quiet neighbours, because the first drawing
weighted OUTN 8 % more than OUTP in the CMFB's sense and read x1 as common mode (doc/failures.rst,
"First integrator common mode from the drawn CMFB wiring"). That change brought the first
integrator's common mode within the project's 20 mV rows in `settle`, `startup`, `convert16` and
`convert32`, and slowed settling at fast_cold from 10.3 to 13.5 ns and at slow_cold from 18.6 to
19.1 ns.

Every row that is not met stands in `signoff/pending` with its figure. The first integrator's
common mode at the final decision still leaves the 20 mV row in one of the 16 offset samples
(21.6 mV), where the input sits at VCM and x1 is small, so mismatch and not the signal moves it. A
split by mismatch group found OTA1's single-unit copy of the tail for its fixed load to give most of
that spread in DC. The copy is now four units, which brought the misses from three samples (up to
30.7 mV) to one (doc/failures.rst, "First integrator common mode under mismatch").

The plan's block budgets that the design misses, none of them a row of the specification:

- First integrator settling 17.0 ns at slow_hot and 19.0 ns at slow_cold against 15 ns (extracted,
  `settle`).
- OTA1 crossover 77.9 MHz at slow_hot against 81 MHz (`stability`).
- Static common-mode error above 5 mV: the first integrator up to 10.6 mV in `settle` and the
  second up to 13.3 mV in `startup`, whose common mode moves with the phase (doc/failures.rst).
- Common mode within 5 mV within 10 cycles: neither integrator stays within 5 mV in `startup` or
  `settle` at any corner, nor in the whole core's reset cycles (`make lock`), where OTA1 locks at
  slow_hot alone and OTA2 stays 5.2 to 13.4 mV high in phase 1 at every corner. Both settle within
  5 mV of their own static errors 5.35 cycles after the ramp at worst, and the whole-core decks give
  six reset cycles from that count (doc/failures.rst, "Common-mode lock in the reset cycles").
- Offset sigma at most 1.0 mV: sigma 1.32 mV over the 16 offset samples, up from 0.93 mV before the
  CMFB wiring change and the second OTA's resize. The new spread is not split yet.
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
| `make memory` | the whole core converts +0.4908, +0.0095, -0.4908, +0.0095 and +0.0095 V back to back at slow_cold and tt in both modes, and prints every code, how far +0.0095 V after either end lies from +0.0095 V after itself, and the share of x1 that each reset leaves |
| `make lock` | the whole core's reset cycles alone for 10.8 cycles after the power-up at every corner, with both common modes in every phase and the cycles until they settle |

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

The whole core has about 1 010 MOS devices: `make layout` extracts the drawn first integrator with
Magic (capacitance only) and merges the fingers of each device again, which cut the extraction from
433 devices to 136 (doc/failures.rst, "Whole-core cost after the start-up and layout changes"). The
whole-core benches run gear with a 1 ns print step, at reltol 1e-4 through the power-up and at 1e-3
from one cycle after the 20 ns supply ramp. `startup` runs gear at 1e-3 with a 1 ns print step, and
`settle` holds its steps to 50 ps.

The whole-core decks convert back to back after one power-up, as the product does with START held
high. Each deck has the ramp, six reset cycles and then the P + 2 cycles of each conversion, whose
input moves 1 ns into its reset cycle, and it ends 0.8 cycles into the last reset cycle.

| Bench | Decks | Cycles a deck |
|---|---|---|
| `convert16` | one a corner: -0.243, +0.4908, +0.0095, -0.4908, +0.263 V | 6 + 5 x 18 + 0.8 = 96.8 |
| `convert32` | two side by side at tt: -0.243, +0.4908, +0.0095 V | 6 + 3 x 34 + 0.8 = 108.8 |
| | +0.0095 V at P = 16, not judged, then -0.4908, +0.263 V | 6 + 18 + 2 x 34 + 0.8 = 92.8 |
| `offset` | one a sample, the input at VCM | 6 + 18 + 0.8 = 24.8 |

The P = 16 conversion of `convert32` gives -0.4908 V the predecessor that it has in `convert16`,
+0.0095 V, for a cost of 18 cycles. A CI run thus simulates 986 whole-core cycles, against 1 056 when each
conversion started from its own power-up with five reset cycles. Measured on the present circuits
at tt on a shared machine under a load of about 37 on eight cores:

| Bench at tt | Deck | Wall | CPU | CPU a cycle |
|---|---|---|---|---|
| `convert16` | one | 38.9 min | 27.8 min | 17.2 s |
| `convert32` | one | 42.2 min | 30.9 min | 17.1 s |
| `convert32` | two | 37.3 min | 26.6 min | 17.2 s |

The bench's wall time is that of its longest deck, against time-outs of 110 minutes for `convert16`
and 115 for `convert32`. A deck is one ngspice process, so convert32's first deck, about 31 CPU
minutes, is also the shortest that a CI run can take however many cores it has. The CPU time of a
cycle moves with the machine's load: the `make memory` runs that followed, as the load fell from
about 40 to about 11, took 12.6 to 13.1 CPU s a cycle, 37 and 38 CPU minutes for the P = 32 decks
of 176.8 cycles (46 and 47 minutes' wall) and 20 and 21 for the P = 16 decks.

The clean-clone CI run on commit 8e8b82c passed (`.ci/run` exit 0, both configurations SIGNOFF
OPEN) in 62 minutes on eight cores and took 419 CPU minutes (user and system time of the whole run,
from `/usr/bin/time`). The plan's budget is 200 CPU minutes and 35 minutes, so CI misses it by a
factor of two, and on a machine with two cores it would not land within 120 minutes. The budget is
an open item in `signoff/pending`. The CPU time of each bench, summed over its ngspice processes in
that run:

| Bench | Runs | CPU time |
|---|---|---|
| `convert16` | 4 corners x 5 conversions | 149 min, 7.4 min a conversion |
| `offset` | 16 samples at tt | 115 min, 7.2 min a sample |
| `convert32` | 5 conversions at tt | 60 min, 12 min a conversion |
| `settle` | 4 corners in each configuration, 50 ps steps | 25 and 23 min, about 6 min a corner |
| `startup` | 4 corners | 24 min |
| `clkgen` | 4 corners | 17 min |
| `stability`, `ota_offset`, faults, DRC, LVS, netlisting, tests | | about 4 min |

A whole-core cycle still costs about 18 CPU seconds, twice the plan's 10 s, and the merged fingers
saved about a tenth of a whole conversion, against a fifth on the first 470 ns of one. Gear at 2e-3
after the ramp would have saved a quarter more, but it stopped one conversion at slow_cold. The
budget needs fewer simulated cycles or fewer devices switching at each edge. doc/failures.rst shows
where the time goes (each CLK edge starts about 4 ns of 50 ps steps) and every setting tried.

Since that run `clkgen` drives one generator with the late controls, with a 1 ns print step. Run
before and after on one machine, it took 295 CPU s over the four corners against 1 080 s, with every
timing within 6 ps. `startup` keeps only the vectors that it reads and starts without an operating
point, which saves 1 % of its Newton iterations with the common modes within 0.002 mV. Its cost is
the row's microsecond after the ramp at the steps that the edges set (doc/failures.rst, "Cost of the
clkgen and startup benches").

`make solver-check` ran every whole-core bench at every corner that CI runs it, and `startup` at
every corner, at both settings on the present circuits (the tight runs on commit 2872da6, the loose
ones on be025b0, which differ only in the line that loosens the solver). The offset comparison runs
the nominal circuit without mismatch. Each cell gives the loose figure, then the tight.

| Bench | Figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| `convert16` | codes of the five inputs | input 1 -26856, -26822; the others equal | all equal | all equal | all equal |
| `convert16` | dc_error_lsb | 0.3286, 0.2056 | 0.1396, 0.1396 | 0.4448, 0.4448 | 0.3286, 0.3286 |
| `convert16` | cm1_error_mv | -5.26, -5.16 | 5.82, 5.88 | -11.56, -11.40 | -3.83, -3.56 |
| `convert32` | codes of the five inputs | input 1 -26879, -26876; the others equal | | | |
| `convert32` | dc_error_lsb | 0.1454, 0.0537 | | | |
| `offset` | offset_mv, nominal | -0.0739, -0.0750 | | | |
| `startup` | cm1_error_mv | -8.37, -8.35 | 2.98, 3.10 | -5.90, -5.82 | -9.26, -9.03 |
| `startup` | cm2_error_mv | 11.24, 11.13 | 13.33, 13.43 | 5.22, 5.10 | 12.81, 12.76 |
| `settle` | settle_ns, steps of 0.2 ns and 50 ps | 8.68, 7.03 | 17.05, 17.04 | 19.00, 19.00 | 13.25, 13.20 |

- Every code agrees within 0.25 LSB but one. Input 1 of `convert16` at tt moves by 34 codes, 0.53 LSB
  at 10 bits. Its decisions differ in the last two cycles only, where x2 sat on a comparator
  threshold, and the input read from the decisions and the final x2 agrees within 0.0014 mV. The
  P = 32 code of input 1 moves by 3 codes, 0.19 LSB at 12 bits. The comparison is a listed miss in
  `signoff/pending`.
- The offset agrees within 0.002 mV and the start-up common modes within 0.24 mV.
- `settle` misses at tt by 1.65 ns, because x1's recovery from the step's common-mode kick comes
  within 0.1 mV of the band's edge there (doc/failures.rst). It now runs at its tight setting, steps
  held to 50 ps.
- Gear at reltol 2e-3 after the ramp, tried first, stopped input 3 of `convert16` at slow_cold with
  "timestep too small" 1.0 us into the run.
