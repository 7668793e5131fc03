Design review
=============

The plan was reviewed before any circuit existed. This table keeps each finding with the test or run
that covers it in this project and its present state. "Met" means the test ran and passed, "not met"
that it ran and failed, and "not built" that the test does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and state
   * - R1
     - The DC input -0.257 V lay 0.14 mV from -3/7 VREF, where the ideal transfer steps by 1.7 LSB
       (10 bits), so a 0.06 % gain difference between model and transistors moved a code by a whole
       step.
     - loses most of the margin of model_agreement
     - First fix: inputs -0.513, -0.243, +0.011, +0.263 and +0.519 V. These still had steps of 0.99,
       0.72 and 0.51 LSB within 2 mV, next to +-18/21 VREF and +12.2 mV, so R12 replaced them with
       -0.4908, -0.243, +0.0095, +0.263 and +0.4908 V.
     - ``test_no_large_step_near_the_bench_inputs`` in tests/test_loop.py sweeps the ideal loop over
       +-2 mV (81 points) around each input. At P = 16 it is **met**, with 0.47 LSB at most. At P = 32,
       counted in 12-bit LSB, it is **not met** and stays as a listed miss (strict xfail): 0.72 LSB
       at -489.8 and +489.75 mV and 0.58 LSB at +262.65 mV. The plan's statement that the inputs pass
       in both modes holds only for 10-bit LSB at P = 32.
   * - R2
     - Force, reset and the comparator clock shared the CLK edge that ends phase 2, so a new code
       reached DAC bottom plates whose top plates were still on the summing node, and x2[1] = -VREF/7
       left a tie at n = 1.
     - blocks offset, loses margin on dc_linearity
     - Comparator clock after phase 2 falls, bottom plates follow the code only in phase 2, controls
       through latches, no flush, n = 0 and n = 1 forced to m = 4 and m = 3.
     - ``settle`` prints dac_margin_ns, the time from the top-plate switch opening to the first
       bottom-plate select moving: 0.78 ns at tt, 1.24 at slow_hot, 1.17 at slow_cold and 0.53 at
       fast_cold, so **met** at every corner with 0.03 ns to spare at fast_cold. The clock
       generator bench gives RESET2 pulses of 23.1 to 24.2 ns and no gated pulse under 22 ns at the
       four corners (**met**). The convert benches hold the comparators off in n = 0 and n = 1 and
       read the forced codes. The whole-core transient at slow_hot and fast_cold and the offset
       bench with the middle ladder pair shifted by +-3 mV in a test copy are **not built**.
   * - R3
     - The ladder and DACs draw about 160 uA through the reference's 10 ohm, so the DACs see VREF
       0.55 % low and a model with nominal VREF misses model_agreement.
     - blocks model_agreement
     - The model takes VREF as measured at the pins. The ladder draws at most 100 uA.
     - ``test_reference_error_moves_the_top_code_by_its_share`` in tests/test_loop.py: **met**. The
       flash bench measures the ladder current. The model takes VREF at the pins from its flash
       fixture, with the ladder's and the DACs' draw, and model_agreement is **met** at all four
       corners in the clean-clone CI run on commit d3ea70c (1.03 LSB at most).
   * - R4
     - In the reset phase 2, OTA1 drove Cs1, the DAC and Cp at beta = 1 with about 30 degrees of
       margin, and ringing left in x1[0] carried memory from one conversion into the next.
     - loses margin on dc_linearity and conversion_tt
     - Sampling and DAC top plates stay on VCM in the reset phase 2. Reset-phase margin of at least
       45 degrees is a budget line.
     - ``stability`` prints dm1_reset_pm_deg and dm2_reset_pm_deg with the real reset and clear
       switches, held at 45 degrees by the project's rows int1_reset_stability and
       int2_reset_stability at every corner. ``make memory`` converts +0.0095 V after +0.4908 V,
       after -0.4908 V and after itself, back to back at slow_cold and tt in both modes: **not met**
       on the 4/8 um reset switch, with 11 LSB at P = 16 and 22 LSB at P = 32 at slow_cold
       (doc/failures.rst, "Memory between conversions"). On the 20/40 um switch it moves nothing at
       tt and up to 1.03 LSB at P = 16 and 1.81 LSB at 12 bits at P = 32 at slow_cold, from the DAC
       bottom plates, whose switches to VCM are now 2/4 um. On those, P = 16 at slow_cold moves
       nothing (0 LSB either way); P = 32 and tt have not run on them, so R4 stays listed in
       ``signoff/pending`` (doc/failures.rst, "DAC bottom plates that do not reach VCM").
   * - R5
     - OTA1 offset refers to the input by 2.16 and OTA2's by 0.32 at P = 32, and with the first
       budgets mean plus 3 sigma exceeded 5 mV in about 40 % of seed sets.
     - blocks offset
     - Superseded by R11: OTA1 sigma at most 0.35 mV and OTA2 at most 0.6 mV, offset read at P = 16.
     - ``ota_offset`` with the project rows ota1_offset_sigma and ota2_offset_sigma (30 samples at tt,
       now at the R11 budgets), ``test_ota_offsets_refer_to_the_input_by_their_factors`` and
       ``test_residue_refers_the_ota_offsets_by_their_factors`` in tests/test_loop.py (**met**).
   * - R6
     - The SFDR budget counted stage-1 DAC units only.
     - loses margin on sfdr_fine
     - Stage-2 units of 72 fF, and the model draws all 14 units of each DAC.
     - ``test_one_dac_unit_moves_the_differential_level_by_half_of_it`` in tests/test_model.py
       (**met**): 0.1 % more on one unit of either side moves x2 by half of what it moves with both.
       ``make sfdr-draws`` on commit 1d3bac6 gave SFDR at P = 32 over 1 000 draws at tt from 72.82
       dB at worst, 74.24 dB at the 0.5th percentile and 81.05 dB at the median, none below 70 dB
       (**met**).
   * - R7
     - The CI time rested on no measured cost per cycle.
     - misses the 30 minute CI aim if the cost is high
     - model_agreement inside ``convert16``, a short ``startup``, faults on short benches.
     - Superseded by R10. The README records the cost of each bench.
   * - R8
     - At slow_cold OTA1 stayed railed in every phase, with its input pair off, because the reset
       switch held each summing node towards its railed output against the clear switch. The
       ``settle`` bench printed a plausible -322 mV step.
     - blocks settling, dc_linearity and startup at slow_cold
     - A low-output detector in each OTA pulls stage 1 down when both outputs sit low, whatever the
       pair and the CMFB do. Every integrator bench prints its output common modes.
     - ``startup`` at the four corners (**met**, 13.4 mV at worst, CI run). ``make startup-forced``
       from either rail at slow_cold and fast_cold gave under 11 mV on the schematic before the clear
       switches shrank, and has not been run since. The project rows on the common-mode errors of
       ``settle``, ``startup``, ``convert16`` and ``convert32`` are **met** for both integrators
       since the drawn CMFB wiring was made symmetric. ``offset_cm1`` is **not met** in some mismatch
       samples (listed).
   * - R9
     - The CMFB's error amplifier worked into diode loads and left 12 to 31 mV of common-mode error,
       and its 0.3/0.6 um switches at L = 0.13 um had a 25 ns time constant at slow_cold.
     - blocks startup at three corners
     - The fixed loads copy a replica of the input stage, so the CMFB's share tracks the tail. The
       CMFB switches are 1/1 um at L = 0.3 um and refresh to 0.1 % in 18 ns at slow_cold.
     - ``startup`` at the four corners (**met**). OTA1 alone holds its static error within 4.4 mV,
       and in ``settle`` the drawn first integrator reads up to 10.8 mV. OTA2 reads up to 13.4 mV in
       ``startup``, its common mode moving with the phase. Both miss the plan's 5 mV budget (**not
       met**, listed in the README).
   * - R10
     - A whole-core cycle cost 33 CPU s as configured, and a CI run about 10 CPU hours.
     - every row, since a CI run that times out passes nothing
     - Gear at reltol 1e-3 with a 1 ns print step in ``startup`` and in the whole-core benches after
       their power-up at 1e-4, each with a recorded comparison against the tight setting
       (``make solver-check``), counted reset cycles, and the drawn first integrator's fingers
       merged into devices in its extraction.
     - The README records each bench's CPU time and the whole CI run's (**not met**, listed).
       ``make solver-check`` compares ``startup`` at every corner (**met**, 0.24 mV at most) and
       the whole-core benches at every corner that they run: every code and offset agrees except
       input 1 of ``convert16`` at tt, where a decision at a comparator threshold moves the code by
       0.53 LSB (**not met**, listed). ``settle`` missed its comparison at tt and runs at the tight
       setting.
   * - R11
     - With sigma 1.2 mV and a 1 mV mean, mean plus 3s of 16 samples exceeded 5 mV in a quarter of
       seed sets, and the first cut's spread was 1.75 mV.
     - blocks offset
     - The contributors were found first (doc/failures.rst, "Offset contributors"). The strong clear
       switch multiplied OTA1's offset in x1[0] by six. It now forms a divider of two with the reset
       switch. The offset is read at P = 16 from the decisions and the final x2.
     - ``make offset-breakdown``, ``test_residue_gives_the_input_exactly`` and
       ``test_residue_refers_the_ota_offsets_by_their_factors`` (**met**), and the ``offset`` row
       (**met**: mean +0.18 mV, sigma 1.26 mV, -3.61 and +3.96 mV at mean -+ 3 sigma, above the
       plan's 1.0 mV sigma). OTA2's offset row is **met** (0.515 mV) since its resize, and OTA1's is
       **not met** (0.487 mV, listed).
   * - R12
     - +0.011 V lay 1.24 mV from a 0.51 LSB step, and no end input above 0.491 V passed the R1 test.
     - loses margin on model_agreement
     - Inputs -0.4908, -0.243, +0.0095, +0.263 and +0.4908 V in every bench and test. ``make
       transfer-top`` records the transfer from 0.49 to 0.54 V.
     - See R1.
   * - R13
     - The model carried no integrator offset, charge injection or reset residue.
     - loses margin on model_agreement
     - Each integrator's own offset and reset state at the corner are parameters of the model.
     - Built. The model takes each OTA's offset from its DC curve, each integrator's per-cycle
       offset from the step fixture's fit, and its reset state and residue from two resets, at the
       corner of the run. The rows on the input read from the decisions and the final x2
       (model_residue16, model_residue32) compare the result with the transistors.

Cases from the second reading of the plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - Case
     - Fix
     - Test or run, and state
   * - 1
     - The model takes one leakage figure per OTA, so gain curvature at slow_cold would cost fine-mode
       SNDR and SFDR while every row passed.
     - The model takes each OTA's gain against output voltage and the settling error against step
       size and output level.
     - Built. The model takes each OTA's DC curve over +-0.8 V, the sampling network's error and time
       constant at 13 input levels, and each integrator's error against its step and level. The
       level terms are kept at zero, because the step fixture's nine steps do not resolve them
       (doc/failures.rst, "Error terms from nine steps").
   * - 2
     - A control launched on the falling edge of CLK can reach the clock generator's latches too late
       in the routed logic, and act one phase 2 late.
     - The ``clkgen`` bench drives its generator with every control 12 ns after the falling edge,
       and the logic's flow will constrain its control outputs to that window.
     - Project rows clkgen_late_controls and clkgen_force_margin at every corner. At slow_cold the
       late controls act in their intended cycles and the staged force settles 15.3 ns before the
       comparator clock could rise. The flow's constraint is **not built**, with the flow.
   * - 3
     - No bench was given the extracted first integrator, so the extracted rows could pass on the
       schematic.
     - signoff/wavstep_int1.toml of kind analog, and the layout key of ``wavstep_int1`` in
       signoff/wavstep.toml, so every whole-core bench simulates the extracted block.
     - The whole-core bench command stops when build/layout/wavstep_int1.gds is missing or older
       than layout/wavstep_int1.tcl, or its extraction build/layout/wavstep_int1.spice is missing or
       older than the drawing (``test_a_missing_or_stale_layout_fails``). signoff fails a bench
       whose extraction is missing, and checks that the extraction matches the schematic.

Findings on the drawn first integrator
--------------------------------------

The plan was read again once the first integrator was drawn, with the model and the logic still
to come. R14 was simulated on the block and on the whole core, the others were found by reading and
arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and state
   * - R14
     - In reset the OTA holds its summing node, so Ci1 discharges through the reset switch alone.
       The 4/8 um switch left 9.8 % of x1 after the reset at slow_cold (``settle``), and a
       conversion carried that into the next one.
     - blocks dc_linearity and every SNDR row in back-to-back use
     - The first integrator's reset switch is the sampler's 20/40 um TG. ``settle`` resets after its
       step and prints both residues, and the whole-core benches convert back to back.
     - Project rows reset_residue1 and reset_residue2 (0.1 %) in both configurations, **met**:
       at most 0.0009 % of x1 (fast_cold) and 0.012 % of x2 (slow_cold) in the clean-clone CI run.
       ``make memory`` records the whole core (doc/failures.rst, "Reset memory of the first
       integrator"). With the DAC bottom-plate switches to VCM at 2/4 um, it read +0.0095 V as code
       512 after either end and after itself at P = 16 and slow_cold; the P = 32 and tt runs have not
       run on those switches.
   * - R15
     - Model parameters from clocked transients of the whole integrator would cost minutes a run, and
       CI runs the model dozens of times.
     - every row, through the CI time limit
     - The model's fixtures are built for cost, each OTA alone in DC sweeps and the switch networks
       in short transients, with one model run timed first.
     - Built, and the cost is **missed**: the fixtures take 83 CPU-s at slow_cold on a quiet
       machine (135 to 152 in the CI run on commit d3ea70c) against 30, 66 of
       them in the step fixture, which simulates the extracted first integrator with the second for
       12.5 cycles (doc/failures.rst, "Cost of the model's fixtures"). The README's cost table
       holds the model bench.
   * - R16
     - The second integrator's settling was neither measured nor modelled, and a per-cycle error
       in x2 reaches the input as 4 times itself over P.
     - loses margin on sndr_coarse and sfdr_fine
     - ``settle`` prints the second integrator's settling time to 1 % of its step, its error at
       the end of the phase against the ideal step, and the step across the opening.
     - Project row int2_settling (20 ns) in both configurations. It missed at slow_hot with
       20.09 ns, and is **met** since OTA2 takes 1.5 times its bias current: 15.4 ns at tt, 18.9 at
       slow_hot, 18.5 at slow_cold and 11.9 at fast_cold in the clean-clone CI run, with an error
       at the end of the phase of -1.96 % at slow_hot. The model takes the second integrator's
       error against its step from the step fixture at the corner of every run (**built**).
   * - R17
     - DATA passed through a combinational 48-bit divide in half a clock cycle, on a path that no
       constraint timed.
     - blocks the logic rows in silicon
     - A sequential divide or weights folded with the reciprocal, and an input delay on the code.
     - **Not built**, with the logic's flow.
   * - R18
     - Quantized codes cannot tell a right model from a wrong one, because the transistor codes at
       tt already lie within 0.64 LSB of the ideal loop.
     - the model rows rest on an unchecked model
     - Both convert benches print the input read from the decisions and the final x2 for the
       transistors and the model, held by a project row.
     - Built: project rows model_residue16 (0.3 mV at every corner), model_agreement32 (2 LSB) and
       model_residue32 (0.3 mV) at tt. In the clean-clone CI run on commit d3ea70c model_residue16
       read 0.291 mV at tt, 0.162 at slow_hot, 0.181 at slow_cold and 0.368 at fast_cold, which
       is **missed** there; model_agreement32 read 2.00 LSB and model_residue32 0.262 mV (met).
       The model reads +-0.4908 V about 0.06 % larger than the transistors.
   * - R19
     - With 1 nF behind 10 ohm at each reference pin, x1 settles after 20.9 ns at slow_cold.
     - settling row
     - None in the circuit. The README gives the pin sources.
     - ``settle`` reads x1 where TOPSUM falls, 18.6 ns (**met**).

Two notes of the same reading were not faults. The drawn block's configuration listed its load
blocks as cells without layout, which held its settling row open. It now lists the drawn block
alone, and the ``settle`` deck includes its load blocks' netlists. ``settle`` read its final value
at the middle of TOPSUM's falling edge, where the switch has begun to open. It now reads it where
TOPSUM starts to fall and prints the step across the opening on its own.
