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

RESULTS_TABLE

Figures come from the runs named in the table. "schematic" means transistor-level simulation of the
xschem schematics with estimated wire loads; nothing here is extracted from a layout yet. Every row
that is not met at every corner stands in `signoff/pending`, with the item's reason.

## Set-up and use

Two commands do all the set-up on a fresh machine with the tools of this project's machine image
(ngspice, xschem, Icarus Verilog, the IHP kit under `PDK_ROOT`, and `signoff`):

| Command | What it does |
|---|---|
| `make convert` | installs the Python packages, netlists the schematics, compiles the logic, and runs the five DC conversions of the whole core at typical with P = 16, printing each code and the DC error |
| `make test` | the same set-up, then the pytest tests of the reference loop, filter and measurements |

`make signoff` runs `signoff run signoff/wavstep.toml`, which is what CI runs. `signoff` is the
project's sign-off tool and is needed to run any bench. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
While working, one bench at one corner is run with
`signoff sim signoff/wavstep.toml BENCH --corner tt`.

The Python measurement code needs numpy, scipy and pytest from PyPI (`requirements.txt`).

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: sampling networks, DACs, DAC drivers, OTAs, comparator, ladder, clock generator, bias |
| `netlist/` | SPICE above the leaves: both integrators, the flash and the core |
| `rtl/` | the conversion control and decimator in SystemVerilog, co-simulated in ngspice through d_cosim |
| `benches/` | ngspice decks of the benches |
| `wavstep/` | Python reference loop, integer filter, measurements and the whole-core bench commands |
| `tests/` | pytest tests; `tests/cases/` holds inputs that the project writes itself |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design failures and the design review table |

## Simulation cost

SIMULATION_COST
