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

All figures below are from transistor-level simulation of the schematics ("schematic") at the
named corners, run with `signoff sim signoff/wavstep.toml BENCH --corner ...` on the netlists of this
commit. No model exists yet. The first integrator has since been drawn. Its schematic has lost its
estimated wire loads to the extraction of its layout, so a rerun on the schematic gives other
figures (settle at tt 23.0 ns in place of 14.9 ns), and its results on the extracted layout are in
doc/int1_layout.rst.

| Row | Limit | Result | Worst corner | Source | Run |
|---|---|---|---|---|---|
| dc_linearity | at most 2 LSB at 10 bits, every corner | 0.35 tt, 0.28 slow_hot, 0.36 fast_cold, **7.15 slow_cold (missed)** | slow_cold | schematic | `convert16` at tt, then slow_hot, slow_cold, fast_cold |
| conversion_tt | at most 2 LSB at 12 bits, tt | 0.13 LSB | tt | schematic | `convert32` at tt |
| settling | at most 20 ns to 0.1 % | 14.9 tt, 19.0 slow_hot, 16.9 fast_cold, **22.2 slow_cold (missed)** | slow_cold | schematic | `settle` at all four corners |
| power | at most 2.4 mW, tt | 1.55 mW (1.27 slow_hot, 1.15 slow_cold, 1.90 fast_cold) | tt | schematic | `convert16` |
| int1_dm_stability | at least 60 deg | 61.9 deg | fast_cold | schematic | `stability` at all four corners |
| int2_dm_stability | at least 60 deg | 83.9 deg | fast_cold | schematic | `stability` |
| int1_cm_stability | at least 45 deg | 54.4 deg | slow_cold | schematic | `stability` |
| int2_cm_stability | at least 45 deg | 66.9 deg | fast_cold | schematic | `stability` |
| int1_reset_stability (project) | at least 45 deg | 104.9 deg | fast_cold | schematic | `stability` |
| int2_reset_stability (project) | at least 45 deg | 92.3 deg | fast_cold | schematic | `stability` |
| startup | at most 20 mV, every corner | 16.3 mV at tt, **31.1 mV at slow_hot, 28.1 mV at fast_cold and 532 mV at slow_cold (missed)** | slow_cold | schematic | `startup` in the CI run |
| ota1_offset_sigma (project) | at most 0.5 mV, tt | 0.488 mV, 30 samples | tt | schematic | `ota_offset` at tt |
| ota2_offset_sigma (project) | at most 1.0 mV, tt | 0.671 mV, 30 samples | tt | schematic | `ota_offset` at tt |
| offset | +-5 mV at mean +- 3 sigma, 16 samples | **-6.2 mV at mean - 3 sigma, +4.3 mV at mean + 3 sigma (missed)** | tt | schematic | `offset` in the CI run |
| sndr_coarse, sndr_fine, sfdr_fine, model_agreement | | not built | | model | |
| logic rows | | not built | | | |

The five P = 16 codes at tt were -28010, -13272, 609, 14367 and 28317, against -28011, -13277,
609, 14368 and 28326 from the ideal floating-point loop. The RTL decimator's DATA words equalled the
Python filter's codes in every conversion that ran (data_mismatches = 0).

The misses at slow_cold come with one symptom that we have not yet explained: the first integrator's
full-scale DAC step reads -322 mV instead of -300 mV there, with or without ten more reset cycles
before it. Both rows stand in `signoff/pending` with their best figures.

Figures come from the runs named in the table. "schematic" means transistor-level simulation of the
xschem schematics with estimated wire loads; nothing here is extracted from a layout yet. Every row
that is not met at every corner stands in `signoff/pending`, with the item's reason.

The plan's block budgets that the first cut misses, none of them a row of the specification:

- OTA1 crossover 78.3 MHz at slow_hot against 81 MHz (`stability`), with settling there still inside
  the row.
- OTA2 power 0.315 mW at tt against 0.3 mW (DC check of the OTA alone).
- Clock non-overlap 0.70 ns at fast_cold and up to 3.0 ns at slow_hot against 1 to 2 ns, and the
  early margin 0.46 ns at fast_cold against 0.5 ns (`clkgen`). The phases never overlap.
- Flash outer thresholds more than 4.9 mV outward at tt (`flash` prints wrong_bits = 2 for its
  +-5 mV test levels), inside the loop's 21 mV tolerance.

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
| `make solver-check` | the whole-core benches with and without the looser solver setting, at tt and slow_cold |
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

The whole core has about 1 100 MOS devices. A 10-cycle whole-core run from power-up (the
`convert` deck stopped at 500 ns, at tt) took 294 CPU seconds, 29 s a cycle, against the plan's
3 to 6 s. One P = 16 conversion with its six reset cycles takes about 10 CPU minutes, and one
P = 32 conversion about 18. The benches' CPU times at tt, from the runs above, are:

| Bench | CPU time at tt |
|---|---|
| `convert16` (five conversions side by side) | 52 min |
| `convert32` (five conversions side by side) | 90 min |
| `offset` (one sample) | 17 min |
| `settle` (the earlier start without power-up; the power-up start runs about twice as long) | 2.8 min |
| `startup` | 8.5 min |
| `stability` | under 1 min |

A whole `signoff run` therefore needs about 10 CPU hours, roughly 80 minutes on eight cores, which
misses the 30 minute aim. The causes and the steps taken so far are in doc/failures.rst.
