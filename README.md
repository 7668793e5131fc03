# WAVSTEP

WAVSTEP is a second-order incremental switched-capacitor ADC on IHP SG13G2 that an accelerator die's
power manager uses to read its rails. Both integrators are reset before every conversion, the input
is sampled in each of P loop cycles, and the 16-bit result is a matched-filter sum of the loop's
3-bit decisions. The FINE pin selects P = 16 (1.11 MS/s at a 20 MHz clock) or P = 32 (588 kS/s).
The converter uses sg13_lv devices on a 1.08 to 1.32 V supply from 0 to 100 C, with a +-0.6 V
differential full scale set by the reference pins and a usable input range of +-0.54 V. Larger
inputs overload the loop, and the code no longer follows the input. It does not saturate either, so
nothing flags a rail read there. At P = 16 the ideal floating-point loop with the integer filter
reads every input from +0.58 V to +0.6 V as code 31 496 (0.5767 V), up to 23 mV low (`wavstep.loop`
and `wavstep.decimate` swept from +0.53 to +0.6 V in 2.5 mV steps).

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

## Analog pins

| Pin | Level | Source |
|---|---|---|
| INP, INN | around VCM, +-0.6 V differential at full scale and +-0.54 V usable | 50 ohm per side |
| VCM | VDDA/2 | 100 ohm |
| VREFP, VREFN | VCM + 0.3 V and VCM - 0.3 V | 10 ohm each, no capacitor at the pin |
| IBIAS | 10 uA into the pin | current source |

The project's decks drive the pins in this way, except that every deck with the reference pins
places 1 nF beside each of them behind its 10 ohm, and the figures under Results come from those
decks. Without that capacitor the settling row holds at slow_cold against x1's settled value (Drawn
first integrator, below). The other rows have not run without it.

A VCM held at 0.6 V on a 1.08 V supply misses the settling row at slow_cold, where the first
integrator takes 21.0 to 21.5 ns against the specification's 20 ns (`settle` on the extracted first
integrator with VCM held at 0.6 V and IBIAS at 10 uA, on the circuits of commit d3ea70c). IBIAS sets
every bias current through the mirrors, so the power row, met at 10 uA, is missed at 20 uA. There
the integrators, flash, clock generator and bias draw 3.19 mW from VDDA at tt, against 1.81 mW at 10
uA and the specification's 2.4 mW (the whole core at tt, its first integrator extracted, with IBIAS
at 20 uA, on the same circuits).

## Results

Every figure below comes from the clean-clone CI run (`.ci/run`) on commit d3ea70c, which ran
`signoff run signoff/wavstep.toml` (SIGNOFF OPEN) and `signoff run signoff/wavstep_int1.toml`
(SIGNOFF PASS) whole, unless a line names another run.

"extracted" means that the first integrator is simulated from the capacitance extraction of its
layout, with every other block from its schematic; the whole-core benches and `settle` use it.
"schematic" means transistor-level simulation of the xschem schematics with estimated wire loads.
The offset row is taken on the same netlists as the whole-core benches, so its first integrator is
extracted too. "model" means the real-number model of the loop with its parameters from block
simulations at the same corner (Model, below).

| Row | Limit | Result | Worst corner | View | Bench |
|---|---|---|---|---|---|
| dc_linearity | at most 2 LSB at 10 bits | 0.33 tt, 0.11 slow_hot, 0.16 slow_cold, 0.33 fast_cold | tt, fast_cold | extracted | `convert16` |
| conversion_tt | at most 2 LSB at 12 bits, tt | 0.13 LSB | tt | extracted | `convert32` |
| settling (both configurations) | at most 20 ns to 0.1 % | 9.2 tt, 16.7 slow_hot, 18.6 slow_cold, 12.1 fast_cold, read against x1 where TOPSUM falls. Against x1's settled value, with 1 nF at the reference pins, **20.9 slow_cold (missed)** (Drawn first integrator) | slow_cold | extracted | `settle` |
| offset | +-5 mV at mean +- 3 sigma, 16 samples, tt | mean -0.19 mV, sigma 1.15 mV, so -3.64 and +3.26 mV | tt | extracted | `offset` |
| power | at most 2.4 mW, tt | 1.81 mW (1.49 slow_hot, 1.44 slow_cold, 2.21 fast_cold) | tt | extracted | `convert16` |
| int1_dm_stability | at least 60 deg | 66.1 tt, 69.1 slow_hot, 70.5 slow_cold, 61.5 fast_cold | fast_cold | schematic | `stability` |
| int2_dm_stability | at least 60 deg | 80.2 tt, 78.8 slow_hot, 83.7 slow_cold, 77.4 fast_cold | fast_cold | schematic | `stability` |
| int1_cm_stability | at least 45 deg | 59.4 deg | fast_cold | schematic | `stability` |
| int2_cm_stability | at least 45 deg | 53.1 deg | fast_cold | schematic | `stability` |
| int1_reset_stability (project) | at least 45 deg | 56.1 deg | slow_cold | schematic | `stability` |
| int2_reset_stability (project) | at least 45 deg | 55.7 deg | fast_cold | schematic | `stability` |
| startup | at most 20 mV | 10.7 tt, 16.2 slow_hot, 7.1 slow_cold, 11.9 fast_cold | slow_hot | extracted | `startup` |
| clkgen_late_controls, clkgen_force_margin (project) | late controls act as intended, margin at least 1 ns | all four corners, margin 14.1 ns at fast_cold | fast_cold | schematic | `clkgen` |
| reset_residue1, reset_residue2 (project, both configurations) | at most 0.1 % | first 0.0009 % at most (fast_cold), second 0.012 % at most (slow_cold) | | extracted | `settle` |
| int2_settling (project, both configurations) | at most 20 ns to 1 % | 15.5 tt, 18.9 slow_hot, 18.5 slow_cold, 11.9 fast_cold | slow_hot | extracted | `settle` |
| settle_cm1, settle_cm2 (project) | at most 20 mV | first 11.7 mV, second 4.7 mV at most | fast_cold | extracted | `settle` |
| startup_cm1, startup_cm2 (project) | at most 20 mV | first 11.9 mV, second 16.2 mV at most | fast_cold, slow_hot | extracted | `startup` |
| convert16_cm1, convert32_cm1 (project) | at most 20 mV | -5.5 tt, 5.8 slow_hot, -12.2 slow_cold, -3.9 fast_cold at P = 16, -5.5 mV at P = 32 | slow_cold | extracted | `convert16`, `convert32` |
| offset_cm1 (project) | at most 20 mV in every sample | **missed** in 3 of 16 samples: 25.5 mV (sample 9), 21.4 and 21.2 mV; the others 16.3 mV at most | tt | extracted | `offset` |
| convert16_cm2, convert32_cm2, offset_cm2 (project) | at most 20 mV | 12.4 mV at most (convert16, slow_hot) | | extracted | whole-core benches |
| ota1_offset_sigma (project) | at most 0.35 mV, tt | **0.487 mV (missed)**, 30 samples | tt | schematic | `ota_offset` |
| ota2_offset_sigma (project) | at most 0.6 mV, tt | 0.508 mV, 30 samples | tt | schematic | `ota_offset` |
| sndr_coarse | at least 56 dB | 62.88 tt, 62.60 slow_hot, 62.30 slow_cold, 62.97 fast_cold | slow_cold | model | `model` |
| sndr_fine | at least 68 dB | 73.61 tt, 73.66 slow_hot, 74.34 slow_cold, 73.71 fast_cold | tt | model | `model` |
| sndr_fine_stretch (stretch) | at least 72 dB | as sndr_fine, met at every corner | tt | model | `model` |
| sfdr_fine | at least 70 dB in each of 6 samples | worst 76.76 tt, 76.90 slow_hot, 77.18 slow_cold, 77.16 fast_cold | tt | model | `model` |
| model_agreement | at most 2 LSB at 10 bits | 1.03 tt, 0.36 slow_hot, 0.66 slow_cold, 1.03 fast_cold | tt, fast_cold | model against extracted | `convert16` |
| model_residue16 (project) | at most 0.3 mV | 0.291 tt, 0.162 slow_hot, 0.181 slow_cold, **0.368 fast_cold (missed)** | fast_cold | model against extracted | `convert16` |
| model_agreement32, model_residue32 (project) | at most 2 LSB at 12 bits, 0.3 mV, tt | 2.00 LSB, 0.262 mV | tt | model against extracted | `convert32` |
| logic rows | | not built | | | |

The whole-core benches convert back to back after one power-up, in the order -0.243, +0.4908,
+0.0095, -0.4908 and +0.263 V, so that each input follows a distant one (Simulation cost). The five
P = 16 codes at tt were -26800, -13290, 512, 14368 and 26800, against -26815, -13277, 512, 14368 and
26815 from the ideal floating-point loop. At slow_cold +0.0095 V after +0.4908 V now reads 512
(below). The RTL decimator's DATA words equalled the Python filter's
codes in every conversion (data_mismatches = 0).

### Memory between conversions

The first integrator's reset switch left 9.8 % of x1 at slow_cold. It is now the sampler's
20/40 um transmission gate, and `settle` reads at most 0.001 % left at the four corners and at
the four crossings (doc/failures.rst, "Reset memory of the first integrator"). `make memory` converts
+0.4908, +0.0095, -0.4908, +0.0095 and +0.0095 V back to back and compares +0.0095 V after either end
with +0.0095 V after itself, in LSB at 10 bits for P = 16 and at 12 bits for P = 32. Before are the
runs on the 4/8 um switch (commit 572d175), after are the runs on commit 3175fc5, whose circuits
are those of the CI run:

| Run | After +0.4908 V, before and after | After -0.4908 V, before and after | x1 left after a full-scale conversion, before and after |
|---|---|---|---|
| P = 16, slow_cold | +10.875, +1.031 | -11.531, -0.375 | 7.6 to 7.9 %, 0.013 % |
| P = 16, tt | +0.172, 0 | 0, 0 | 0.28 %, 0.011 % |
| P = 32, slow_cold | +22.312, +1.312 | -22.188, -1.812 | 7.8 to 8.1 %, 0.014 % |
| P = 32, tt | +0.375, 0 | -0.812, 0 | 0.28 %, 0.011 % |

At tt the memory was gone. At slow_cold the input read from the decisions and the final x2 still
moved with the previous input, +0.89 mV after +0.4908 V and -0.57 mV after -0.4908 V, all of it in
the first loop cycle. The DAC bottom plates returned to VCM through 1/2 um switches with a time
constant of about 5 ns at slow_cold and were still 2.4 and 3.0 mV away when the top-plate switch
opened, so each cycle's DAC charge carried the previous decision (doc/failures.rst, "DAC bottom
plates that do not reach VCM"). These 28 switches are now 2/4 um in the schematic and the drawing.
On them `make memory` at P = 16 and slow_cold (commit 0ae4b11's circuits) read +0.0095 V as code 512
after +0.4908 V, after -0.4908 V and after itself, and `convert16` at slow_cold gave 0.16 LSB
where it gave 1.17. The P = 32 and tt runs of `make memory` have not run on the new switches.

### Drawn first integrator

The first integrator as drawn passes DRC and LVS (199 devices, 48 ports), in its own configuration,
which lists it alone and judges the settling row and the project's `settle` rows on its extraction.
Its notes are in doc/int1_layout.rst, and its picture is doc/wavstep_int1_layout.png. The reset
switches are drawn in the sampler's row at the sampler switches' size. The benches simulate the
extraction that `make layout` makes, with the fingers of each device merged (Simulation cost). The
CMFB's sense network is drawn as a mirrored group and its bias nets run between quiet neighbours,
because the first drawing weighted OUTN 8 % more than OUTP in the CMFB's sense and read x1 as
common mode (doc/failures.rst, "First integrator common mode from the drawn CMFB wiring").

`settle` reads its final value where TOPSUM starts to fall (90 % of the supply), before its switches
begin to open, and prints the step across the opening on its own (opening_step_mv, -0.52 mV at
slow_cold). Read at the middle of the edge, as before, the same waveforms give 8.98, 16.99, 19.00,
13.45 and 15.64 ns at tt, slow_hot, slow_cold, fast_cold and ss_fast_passives, against 9.18, 16.69,
18.55, 12.05 and 15.19 ns now (doc/failures.rst, "Settling read before the switch opens").

The settling figures are thus read against x1 where TOPSUM falls, not against x1's settled value.
With 1 nF behind 10 ohm at each reference pin, as in the project's decks, x1 is still moving at the
end of phase 2, because the capacitors recover from each DAC step with a time constant of about 10
ns. At slow_cold, with phase 2 held longer so that x1 reaches its settled value, x1 lies 0.36 mV
from it 20 ns after TOPSUM rises and 0.2 mV from it at the end of the normal phase, against a band
of 0.30 mV. Against x1's settled value the settling row is therefore missed at slow_cold, with 20.9
ns against the specification's 20 ns, where the deck reading x1 at TOPSUM's fall prints 18.6 ns. The
same deck with no capacitor at the reference pins gives 18.0 ns against the settled value, so the
tail is the reference network's and not the first integrator's (`settle` on the extracted first
integrator at slow_cold with phase 2 held longer, on the circuits of commit d3ea70c).

The second integrator settles to 1 % of a -0.6 V step within the row's 20 ns since OTA2 takes 1.5
times its bias current. Its error at the end of the phase, against the ideal step, is -1.96 % at
slow_hot and -0.85 % at slow_cold (error2_pct). The model takes this error from its step fixture
(doc/failures.rst, "Second integrator settling").

### Model

The model is a real-number SystemVerilog copy of the loop in `model/`, one module a block (input
source, sampling switch, DAC, integrator, flash and the conversion sequence), run under Icarus by
the command bench `model`. Each integrator conserves the charge on both summing nodes from phase 1
to the end of phase 2 with its OTA's DC curve, then adds its per-cycle error, its sampled noise and,
in a reset cycle, x[0] = r + alpha x(previous end). The conversions run back to back, so a record
carries the memory that the circuits have. Every parameter comes from block simulations at the
corner of the run ("fixtures" in benches/model_*.sp), which `wavstep/model.py` runs side by side:

| Fixture | Blocks | Parameters |
|---|---|---|
| capacitors | one kit cap_cmim of each size, AC | every capacitor per side from the extracted first integrator and the second's schematic, couplings included |
| `model_ota` | OTA1 and OTA2 alone, CMFB sense tied by a huge inductor | summing-node voltage against output over +-0.8 V (offset, gain and its curvature), and the noise that x holds, from .noise |
| `model_step` | extracted first integrator and the second, ideal clocks at the clock generator's tt edges | per-cycle error against the model's own static step (settling in the step and its slew, the opening's offset and slope), reset state and residue of each integrator |
| `model_flash` | ladder and seven comparators with their loads, each on its own x2 | thresholds with kickback, VREF at the pins with the ladder's and the DACs' draw |
| `model_switch` | the sampling network | sampling error from VCM and time constant at 13 levels |

The DAC, sampling and integrating units of both integrators are drawn from the kit's cap_cmim
statistic (1 % over the root of the area in um2) with the run's seed in a mismatch sample, and are
taken as the netlist gives them otherwise. The kT/C noise of the sampling and DAC capacitors in both
phases and the OTA's noise are estimates, because ngspice devices are silent in a transient.

The bench prints sndr16_db from a record of 2 048 conversions at P = 16 with a -1 dBFS tone in bin
921 (0.4497 of the output rate, 499.67 kHz), and sndr32_db and sfdr32_db from 2 048 conversions at
P = 32 with the tone in bin 205 (0.1001 of the output rate, 58.88 kHz), each beside its noiseless
SNDR. The ideal floating-point loop gives 63.99 and 79.12 dB on the same records. From the
clean-clone CI run on commit d3ea70c (view "model"):

| Corner | sndr16_db (noiseless) | sndr32_db (noiseless) | sfdr32_db, nominal and worst of 6 samples | Model CPU s, nominal run |
|---|---|---|---|---|
| tt | 62.88 (63.60) | 73.61 (77.40) | 81.95, 76.76 | 177 |
| slow_hot | 62.60 (63.10) | 73.66 (77.66) | 83.41, 76.90 | 174 |
| slow_cold | 62.30 (62.87) | 74.34 (78.22) | 86.72, 77.18 | 185 |
| fast_cold | 62.97 (63.55) | 73.71 (77.08) | 81.83, 77.16 | 186 |

`make sfdr-draws` on commit 1d3bac6 ran the fixtures once at tt and then 1 000 records at P = 32 with
every capacitor unit of both integrators drawn anew (182 CPU minutes in the model). SFDR was 72.82
dB at worst, 74.24 dB at the 0.5th percentile and 81.05 dB at the median, and no draw fell below 70
dB:

| SFDR from, dB (1 dB bins) | 72 | 73 | 74 | 75 | 76 | 77 | 78 | 79 | 80 | 81 | 82 | 83 | 84 | 85 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Draws | 1 | 2 | 15 | 19 | 38 | 79 | 91 | 105 | 142 | 142 | 149 | 153 | 60 | 4 |

Noise costs about 4 dB at P = 32, most of it OTA1's. The first integrator's per-cycle noise
estimate is 125 uV rms at tt on x1 (250 uV at the input), above the plan's 160 uV, and 107 uV of it
is OTA1's. `convert16` and `convert32` run the same model on their own five inputs in the
transistors' order and print model_diff_lsb and residue_diff_mv, the largest difference in the
input read from the decisions and the final x2.

The fixtures cost 83 CPU-s at slow_cold on a quiet machine against the plan's 30, 66 of them in the
step fixture, and 135 to 152 CPU-s in the CI run above, which shared the machine with other
simulations. A record of 2 048 conversions costs 4 to 5 CPU-s at P = 16 and 8 to 10 at P = 32
(doc/failures.rst, "Cost of the model's fixtures").

### Open items

Every row that is not met stands in `signoff/pending` with its figure. The first integrator's
common mode at the final decision still leaves the 20 mV row in three of the 16 offset samples
(25.5 mV at worst), where the input sits at VCM and x1 is small, so mismatch and not the signal moves it.

The plan's block budgets that the design misses, none of them a row of the specification:

- First integrator settling 16.7 ns at slow_hot and 18.5 ns at slow_cold against 15 ns (extracted,
  `settle`).
- OTA1 crossover 77.9 MHz at slow_hot against 81 MHz (`stability`).
- Static common-mode error above 5 mV: the first integrator up to 12.3 mV in `convert16` and the
  second up to 16.4 mV in `startup`, whose common mode moves with the phase (doc/failures.rst).
- Common mode within 5 mV within 10 cycles: neither integrator stays within 5 mV in `startup` or
  `settle` at any corner, nor in the whole core's reset cycles (`make lock`), where OTA1 locks at
  slow_hot alone and OTA2 stays 5.2 to 13.4 mV high in phase 1 at every corner. Both settle within
  5 mV of their own static errors 5.35 cycles after the ramp at worst, and the whole-core decks give
  six reset cycles from that count (doc/failures.rst, "Common-mode lock in the reset cycles").
- Sampling time constant of at most 1.5 ns with the 50 ohm source at slow_cold: 2.36 ns 0.1 V above
  VCM (`model_switch`), though the sample settles to 7.5 uV within phase 1.
- Input-referred noise of 160 uV rms a cycle: the model's estimate is 250 uV at tt, most of it
  OTA1's (Model).
- The model's block simulations within 30 CPU-s a run: 83 CPU-s at slow_cold (Model).
- OTA2's DC gain at slow_hot is 57.0 dB since its bias rose, where the plan sets no figure for it.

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
| `make sfdr-draws` | the model's fixtures once at tt, then SFDR at P = 32 over 1 000 draws of every capacitor unit from the kit's statistic, with its distribution |

The Python measurement code needs numpy, scipy and pytest from PyPI (`requirements.txt`).

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: sampling networks, DACs, DAC drivers, OTAs, comparator, ladder, clock generator, bias |
| `netlist/` | SPICE above the leaves: both integrators, the flash and the core |
| `layout/` | the Magic scripts that draw and extract the first integrator, the finger merge of its extraction, and KLayout helpers |
| `rtl/` | the conversion control and decimator in SystemVerilog, co-simulated in ngspice through d_cosim |
| `model/` | the real-number SystemVerilog model of the loop, one module a block |
| `benches/` | ngspice decks of the benches, and the model's fixtures (`model_*.sp`) |
| `wavstep/` | Python reference loop, integer filter, measurements, the whole-core bench commands, the model's driver with its netlist reader and spectrum code, and the crossed-corner report |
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
input moves 1 ns into its reset cycle, and it ends 0.8 cycles into the last reset cycle. The input
order puts each input after a distant one.

| Bench | Decks | Cycles a deck |
|---|---|---|
| `convert16` | one a corner: -0.243, +0.4908, +0.0095, -0.4908, +0.263 V | 6 + 5 x 18 + 0.8 = 96.8 |
| `convert32` | two side by side at tt: -0.243, +0.4908, +0.0095 V | 6 + 3 x 34 + 0.8 = 108.8 |
| | +0.0095 V at P = 16, not judged, then -0.4908, +0.263 V | 6 + 18 + 2 x 34 + 0.8 = 92.8 |
| `offset` | one a sample, the input at VCM | 6 + 18 + 0.8 = 24.8 |

The P = 16 conversion of `convert32` gives -0.4908 V the predecessor that it has in `convert16`,
+0.0095 V, for a cost of 18 cycles. A CI run thus simulates 986 whole-core cycles, against 1 056
when each conversion started from its own power-up with five reset cycles.

### Clean-clone CI run

The clean-clone run of `.ci/run` on commit d3ea70c, with an empty HOME, passed (exit 0, 68 tests
passed and one listed miss, `signoff/wavstep.toml` SIGNOFF OPEN, `signoff/wavstep_int1.toml`
SIGNOFF PASS) in 62 minutes on eight cores and took 381 CPU minutes, user and system time of the
whole run from `/usr/bin/time`. The machine was shared with the last of `make sfdr-draws` for its
first half hour, at a load of 4 to 14. The CPU time of each bench was read from its processes in
/proc every 5 s during the run (command benches also print each deck's own):

| Bench | Runs | CPU time |
|---|---|---|
| `offset` | 16 samples at tt | 98 min, 6.1 min a sample |
| `convert16` | 4 corners, one deck each, then the model on the same inputs | 88 min, 12.6 to 13.4 CPU s a cycle, and the model's 2 to 3 min a corner |
| `model` | 4 corners and 6 mismatch samples at each | 68 min, 174 to 186 CPU s a nominal run and 141 to 170 s a sample |
| `convert32` | 2 decks at tt, then the model | 44 min, 22.4 and 19.5 min a deck |
| `settle` | 4 corners in each configuration, 50 ps steps, with the reset after the step | 18 min in one configuration, 22 min in the drawn block's |
| `startup` | 4 corners | 18 min |
| faults | the Miller capacitor at 4 corners, the OTA1 tail at 4 corners with and without it | 9 min |
| `clkgen` | 4 corners | 4 min |
| `stability`, `ota_offset`, DRC, LVS, netlisting, layout, tests | | about 10 min, the rest of the run |

The clean-clone run on commit 2bb5d2c, whose changes after d3ea70c are documents and Python product
code, passed in the same way (exit 0, 68 tests passed and one listed miss, SIGNOFF OPEN and SIGNOFF
PASS), with the same open items and the same figures for ota1_offset_sigma, offset_cm1 and
model_residue16. It took 58 minutes and 403 CPU minutes, with nothing else running on the machine.

The model adds about 80 CPU minutes to a run: its own bench, its part of the convert benches and
its fault. Its fixtures took 135 to 152 CPU-s a nominal run here, against 83 on a quiet machine and
the plan's 30. The run of commit ccd8e51 before the model took 285 CPU minutes and 68 minutes on the
same machine. The run still misses the plan's 200 CPU minutes and 35 minutes, and on a machine with
two cores it would take about 190 minutes and not land within 120. The budget stays open in
`signoff/pending`.

A timing of one stretch of the whole core with one change at a time found that no circuit change
since the first cut raised the cost: a cycle of the present extraction takes 1 201 Newton
iterations and 218 accepted time points at tt, where the first cut took 1 378 and 218. The 34 CPU s
a cycle once recorded were read on the first integrator's schematic, and the rest of the spread
between 11 and 18 s is the solver setting and the machine (doc/failures.rst, "Whole-core cost from
the first cut to the present circuits").

`clkgen` drives one generator with the late controls, with a 1 ns print step. Run before and after
on one machine, it took 295 CPU s over the four corners against 1 080 s, with every timing within
6 ps. `startup` keeps only the vectors that it reads and starts without an operating point, which
saves 1 % of its Newton iterations with the common modes within 0.002 mV. Its cost is the row's
microsecond after the ramp at the steps that the edges set (doc/failures.rst, "Cost of the clkgen
and startup benches").

### Solver comparison

`make solver-check` ran every whole-core bench at every corner that CI runs it, and `startup` at
every corner, at both settings on the circuits of commit 2872da6 (the tight runs on 2872da6, the
loose ones on be025b0, which differ only in the line that loosens the solver). The decks then
converted once from their own power-up. It has not run on the back-to-back decks, the 20/40 um
reset switch or the second OTA's new bias. The offset comparison runs the nominal circuit without
mismatch. Each cell gives the loose figure, then the tight.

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
