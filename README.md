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

Every figure below comes from the clean-clone CI run described under Simulation cost (`.ci/run`,
which runs `signoff run` on both configurations), unless its row names another run. "extracted" means that the
first integrator is simulated from the capacitance extraction of its layout, with every other block
from its schematic; the whole-core benches and `settle` use it. "schematic" means transistor-level
simulation of the xschem schematics with estimated wire loads. The offset row is taken on the same
netlists as the whole-core benches, so its first integrator is extracted too. No model exists yet.

| Row | Limit | Result | Worst corner | View | Bench |
|---|---|---|---|---|---|
| dc_linearity | at most 2 LSB at 10 bits | 0.33 tt, 0.12 slow_hot, 0.67 slow_cold, 0.43 fast_cold | slow_cold | extracted | `convert16` |
| conversion_tt | at most 2 LSB at 12 bits, tt | 0.37 LSB | tt | extracted | `convert32` |
| settling (both configurations) | at most 20 ns to 0.1 % | 10.3 tt, 15.6 slow_hot, 18.6 slow_cold, 10.3 fast_cold | slow_cold | extracted | `settle` |
| offset | +-5 mV at mean +- 3 sigma, 16 samples, tt | mean -0.03 mV, sigma 0.93 mV, so +2.75 and -2.82 mV | tt | extracted | `offset` |
| power | at most 2.4 mW, tt | 1.60 mW (1.31 slow_hot, 1.27 slow_cold, 1.96 fast_cold) | tt | extracted | `convert16` |
| int1_dm_stability | at least 60 deg | 66.1 tt, 69.1 slow_hot, 70.5 slow_cold, 61.5 fast_cold | fast_cold | schematic | `stability` |
| int2_dm_stability | at least 60 deg | 83.1 deg | fast_cold | schematic | `stability` |
| int1_cm_stability | at least 45 deg | 55.7 deg | fast_cold | schematic | `stability` |
| int2_cm_stability | at least 45 deg | 65.0 deg | fast_cold | schematic | `stability` |
| int1_reset_stability (project) | at least 45 deg | 59.9 deg | slow_cold | schematic | `stability` |
| int2_reset_stability (project) | at least 45 deg | 81.4 deg | fast_cold | schematic | `stability` |
| startup | at most 20 mV | 3.3 to 13.9 mV over the four corners | slow_hot | extracted | `startup` |
| clkgen_late_controls, clkgen_force_margin (project) | late controls act as intended, margin at least 1 ns | all four corners, margin 14.1 ns at fast_cold | fast_cold | schematic | `clkgen` |
| settle_cm1 (project) | at most 20 mV | **-28.6 tt, -30.4 fast_cold (missed)**, -9.8 slow_hot, -17.0 slow_cold | fast_cold | extracted | `settle` |
| convert16_cm1, convert32_cm1, offset_cm1 (project) | at most 20 mV | **25.6 to 44.2 mV (missed)** | fast_cold | extracted | whole-core benches |
| convert16_cm2, convert32_cm2, offset_cm2, settle_cm2 (project) | at most 20 mV | 7.2 mV at most | fast_cold | extracted | whole-core benches, `settle` |
| ota1_offset_sigma (project) | at most 0.35 mV, tt | **0.487 mV (missed)**, 30 samples | tt | schematic | `ota_offset` |
| ota2_offset_sigma (project) | at most 0.6 mV, tt | **0.750 mV (missed)**, 30 samples | tt | schematic | `ota_offset` |
| sndr_coarse, sndr_fine, sfdr_fine, model_agreement | | not built | | model | |
| logic rows | | not built | | | |

The five P = 16 codes at tt were -26800, -13290, 512, 14366 and 26800, against -26815, -13277, 512,
14368 and 26815 from the ideal floating-point loop. The gain error of 0.06 % follows the reference
at the pins (598.55 mV in place of 600 mV). The RTL decimator's DATA words equalled the Python
filter's codes in every conversion (data_mismatches = 0).

The first integrator as drawn passes DRC and LVS (199 devices, 48 ports) and carries 4.8 pF of
extracted wiring. Its notes are in doc/int1_layout.rst, and its picture is
doc/wavstep_int1_layout.png.

Every row that is not met stands in `signoff/pending` with its figure. The first integrator's
output common mode is the open design problem: OTA1 alone holds VCM within 4.4 mV, but in the
extracted integrator of the CI run it sits 8 to 15 mV low in steady conversion and moves by up to
44 mV with the input and with mismatch at the final decision. In `settle`, most of the error came
from the drawn CMFB wiring, which weighted OUTN 8 % more than OUTP (doc/failures.rst). With
symmetric wiring, `settle` reads -9.1 mV at tt, -10.6 mV at fast_cold, -1.5 mV at slow_cold and
+4.2 mV at slow_hot, and settles in 7.7, 13.5, 19.1 and 17.3 ns. The whole-core benches have not
been run on that drawing.

The plan's block budgets that the design misses, none of them a row of the specification:

- First integrator settling 15.6 ns at slow_hot and 18.6 ns at slow_cold against 15 ns (extracted,
  `settle`).
- OTA1 crossover 77.9 MHz at slow_hot against 81 MHz (`stability`).
- Static common-mode error of the first integrator above 5 mV in the whole core (see above), and of
  the second up to 14 mV in phase 1 at slow_hot (`startup`, before the layout).
- Common mode within 5 mV within 10 cycles: the first integrator does not lock to 5 mV in the
  `settle` bench at any corner (cm_lock_cycles 6.36, the last reading). The whole-core benches give
  five reset cycles, the cycles that OTA1's common mode needed to come within 5 mV on the schematic.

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
| `make layout`, `make picture` | draws the first integrator into build/layout, and its picture into doc/ |
| `make crossed` | each block's shortest bench at the four crossings of the specification's ranges, into doc/crossed_corners.rst |
| `make startup-forced` | start-up from outputs and summing nodes forced to either rail, at slow_cold and fast_cold |
| `make solver-check` | the whole-core benches with and without the looser solver setting at every corner that they run, and `settle` and `startup` at both settings at every corner (`make solver-check-blocks`) |
| `make transfer-top` | transistor and ideal codes from 0.49 to 0.54 V at tt, both modes |
| `make offset-breakdown` | both integrators' own offsets over 16 mismatch samples |

The Python measurement code needs numpy, scipy and pytest from PyPI (`requirements.txt`).

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: sampling networks, DACs, DAC drivers, OTAs, comparator, ladder, clock generator, bias |
| `netlist/` | SPICE above the leaves: both integrators, the flash and the core |
| `layout/` | the Magic script that draws the first integrator, and its KLayout helpers |
| `rtl/` | the conversion control and decimator in SystemVerilog, co-simulated in ngspice through d_cosim |
| `benches/` | ngspice decks of the benches |
| `wavstep/` | Python reference loop, integer filter, measurements, the whole-core bench commands and the crossed-corner report |
| `tests/` | pytest tests, with the planted faults in `tests/faults/`; `tests/cases/` holds inputs that the project writes itself |
| `signoff/` | both sign-off configurations, the locked limits and the pending list |
| `corners/` | configurations of the recorded make targets, kept out of CI |
| `doc/` | design failures, the design review table, the first integrator's layout and the crossed corners |

## Simulation cost

The whole core has about 1 100 MOS devices. The whole-core benches run gear at reltol 1e-3 with a
1 ns print step, and each conversion starts from a 20 ns supply ramp and five reset cycles, so a
P = 16 conversion simulates 23 cycles and a P = 32 conversion 39.

The clean-clone CI run (`.ci/run` with an empty HOME, on eight cores), made after the last change
to a circuit, bench or configuration, took
74.5 minutes and 498 CPU minutes (user time of the whole run), against the plan's 35 minutes and
200 CPU minutes. `signoff run signoff/wavstep.toml` took 67 minutes of that, and
`signoff run signoff/wavstep_int1.toml` 7 minutes. On a machine with two cores the run would take
about four hours and would not land, so this budget is an open item in `signoff/pending`. That run
ended SIGNOFF FAIL on `signoff/wavstep.toml`, because the pending list still held the first cut's
rows. Every failure it reported, and nothing else, is now on the list, which is the only
configuration file changed since. After that change, `signoff run signoff/wavstep_int1.toml` on a
clean clone ended SIGNOFF OPEN (9.1 minutes, 34 CPU minutes). `signoff/wavstep.toml` was not run
again.

CPU time of each bench in that run, read from the ngspice processes while they ran. These are
readings to a minute or two, and they add up to about 515 CPU minutes against the 498 measured:

| Bench | Runs | CPU time |
|---|---|---|
| `convert16` | 4 corners x 5 conversions | 7 to 9 min a conversion, about 150 min |
| `convert32` | 5 conversions at tt | about 10 min a conversion, about 50 min |
| `offset` | 16 samples at tt | about 10 min a sample, about 160 min |
| `startup` | 4 corners | about 20 min a corner, 80 min |
| `settle` | 4 corners in each configuration | 6 to 8 min a corner, about 55 min |
| `clkgen` | 4 corners | about 4 min a corner |
| `stability`, `ota_offset` (30 samples) | | under 2 min each |

A whole-core cycle costs about 25 to 34 CPU seconds at tt, three times the 11 s that the first cut
cost at trap 1e-3 (doc/failures.rst, "Whole-core cost after the start-up and layout changes").
`make solver-check` compares the looser setting with gear at 1e-4, but it has not been run on the
present circuits; the one recorded comparison is listed in doc/failures.rst.
