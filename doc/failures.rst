Design failures
===============

Each entry is a failure that we met while designing, with its cause and the fix.

OTA outputs latched at ground
-----------------------------

* Seen in the first ``settle`` run at tt. The operating point put both integrators' outputs and
  summing nodes at 0 V and the VDDA current at 0.12 mA instead of about 1.1 mA.
* Cause: with the integrating capacitor shorted for reset, each OTA is in unity feedback. With its
  inputs at ground the NMOS input pair is off, stage 1 rises to VDDA, the PMOS drivers turn off and
  the sinks hold the outputs at ground. The switched-capacitor CMFB acts on stage 1 and has no
  authority while the pair carries no current. A power-up reaches the same state.
* Fix: switches from each summing node to VCM, closed in the reset phase together with the reset
  switches (``START-UP CLEAR`` in both integrators). In normal operation they carry only the OTA's
  offset and common-mode error. In the latched state they give the output stage's sinks VCM to
  work against, and the pair turns on.

Operating point of the stability bench
--------------------------------------

* Every ``.meas`` failed because each OTA sat at 0 V with the pair off, the same state as above,
  reached through the large inductor that closes the DC loop.
* Fix: the summing nodes are tied to VCM through the large inductor instead of to the outputs.

OTA output common mode 72 mV high
---------------------------------

* Cause: mirror devices with different finger widths. The tail gave 123 uA for 105 uA and the
  output sinks 523 uA for 350 uA.
* Fix: 4 um fingers on every mirror device. A further 36 mV came from the CMFB controller pair,
  whose reference side had its drain on VDDA. A matching diode (MQE) brought the error to 15 mV.

Control latch race in the clock generator
-----------------------------------------

* The logic launches RESET, FORCE and FORCEVAL on the falling edge of CLK, about 2 ns before PHI2
  rises. A latch that is transparent while PHI2 is low therefore passes a new control into the
  same PHI2, one cycle early.
* Fix: two latches a control. The first is transparent while PHI1 is low and the second while
  PHI1E is high, so a control reaches the switches only in the next cycle and changes only in
  phase 1. The staged FORCE gates COMPCLK directly.

Whole-core simulation cost
--------------------------

* The first ``settle`` run (integrators, clock generator and bias, about 900 MOS devices) took
  80 s for 60 ns at reltol 1e-4 with a 0.05 ns print step, about 65 CPU seconds a clock cycle.
  The plan had assumed 3 to 6 s a cycle.
* Causes: the print step capped the time step at 0.05 ns, the per-DAC switch drivers doubled the
  logic, and each clock edge sets off a cascade of gate transitions that the step control follows.
* Fixes so far: the whole-core decks use a 0.5 ns print step, and one set of DAC drivers in the
  flash serves both DACs.

OTA1 cascode in triode at slow_hot
----------------------------------

* OTA1 had 65 dB of gain at slow_hot against the 66 dB budget. The room between the stage-1
  output and the tail is about 0.31 V there, and the input cascode sat 0.02 V short of saturation.
* A shorter cascode made it worse, because shorter channels have a higher threshold in this kit
  (0.367 V at 0.3 um against 0.319 V at 0.5 um).
* Fix: a wide cascode at L = 0.7 um in weak inversion, with the tail diode resized to split the
  headroom. OTA1 now has 67.8 dB at slow_hot.

CMFB margin lost with long mirror devices
-----------------------------------------

* Lengthening the controlled loads and their diodes to 2 um dropped the first OTA's common-mode
  phase margin to about 30 degrees, from the extra gate capacitance on the control node.
* Fix: those devices stay at L = 1 um.

Nulling resistor too large for settling
---------------------------------------

* An rppd nulling resistor of 1 x 6 um met every stability budget with 90 MHz of crossover at
  slow_hot, but its zero sat below the second pole. The slow pole-zero pair pushed the first
  integrator's settling at slow_hot to 20.23 ns, past the specification's 20 ns.
* Fix: 1 x 4 um (about 1.1 kOhm). Settling at slow_hot is 19.28 ns, with a crossover of 78.3 MHz
  against the plan's 81 MHz budget.

Reset-phase margin of the second OTA
------------------------------------

* With the first stability bench, which modelled the reset as a short feedback switch alone, the
  second OTA had 42.3 degrees at fast_cold against the project's 45 degree row.
* Cause: the bench did not model the real reset network. Both integrators close a feedback switch
  at L = 0.3 um and the start-up clear switch to VCM, which together form a divider.
* Fix: the bench carries both switches, and the second OTA's nulling resistor grew from 1 x 8 um to
  1 x 16 um of rppd. The margin is now 92.3 degrees at fast_cold.

SR latch with state-dependent load in the comparator
----------------------------------------------------

* A first SR latch of NAND gates gave hysteresis. A +1 mV input after -40 mV decided low.
* Cause: the NAND input load on the regeneration nodes depended on the held state.
* Fix: inverters buffer both regeneration nodes and drive a NOR latch.

Comparator tail memory
----------------------

* The floating tail node kept charge from the previous x2, so the thresholds depended on the size
  of the previous step.
* Fix: a PMOS reset device on the tail.

Kickback moves the outer thresholds
-----------------------------------

* The flash bench finds the outer thresholds (comparators 1 and 7) more than 4.9 mV outward and
  the inner five within 5.7 mV. The error comes from kickback onto x2 and onto the shared ladder
  taps, and it moves with the tap decoupling: 8 um taps gave -11 mV on the inner thresholds, 11 um
  taps over +9 mV.
* We chose 9 um decoupling capacitors. The loop tolerates 21 mV of threshold error, so the
  remaining error is inside its budget, but the value rests on the bench's model of the second
  OTA's output and is checked again in the whole core.

ngspice control language redirection
------------------------------------

* ``>`` and ``<`` inside a ``let`` of a ``.control`` block are output and input redirection, so
  ``let window = (time > start)`` wrote a file named ``start)`` and left the vector empty.
* Fix: ``gt`` and ``lt``.

No operating point for the whole core
-------------------------------------

* The first whole-core runs spent their time in gmin and source stepping and then failed with
  "Transient op failed, timestep too small".
* Cause: latches, the co-simulated logic and the switched-capacitor CMFB leave many nodes without
  a DC path or with several stable states.
* Fix: the whole-core decks start from a power-up (``uic``) in which every supply, reference and
  bias ramps from 0 V in 20 ns, as the chip does.

XSPICE devices cut the truncation tolerance
-------------------------------------------

* With the logic's d_cosim instance and its bridges in the deck, ngspice printed "Reducing trtol to
  1 for xspice 'A' devices" and took about 60 time points a nanosecond. A 150 ns stretch of the core
  took 350 s at reltol 1e-4.
* Fix: ``set xtrtol=7`` in the whole-core decks restores the analog default. The same stretch took
  95 s. Newton still converges to reltol 1e-4. A comparison of all five P = 16 conversions at
  method=gear reltol=1e-4 with trtol 1 against method=trap reltol=1e-3 gave the same decisions for
  four inputs and codes within 12 (0.2 LSB at 10 bits) for the fifth.

Second transient in batch mode
------------------------------

* Each whole-core run printed its measurements twice, and some runs never exited. ngspice ran the
  transient again after the control block, re-initialised the d_cosim instance ("mismatched
  XSPICE/co-simulator input counts: 11/0") and deadlocked in the co-simulation threads.
* Fix: the control block of the whole-core deck ends with ``quit``.

Conversions started before the CMFB settled
-------------------------------------------

* The first whole-core conversions at tt missed dc_linearity with 3.7 LSB at 10 bits. The decisions
  alternated (5, 2, 5) where the ideal loop gives (4, 3, 4).
* Cause: each conversion started 50 ns after the supply ramp. OTA1's output common mode was still at
  0.41 V in the reset cycle, collapsed to 4 mV in the first integrating phase and overshot to 0.86 V
  before it settled near VCM at about 250 ns. The first loop cycles integrated garbage.
* Fix: six reset cycles between the power-up and the conversion. The same inputs then gave
  0.35 LSB.

First integrator step too large at slow_cold
--------------------------------------------

* At slow_cold the ``settle`` bench reads a DAC step of -322 mV instead of -300 mV and 22.2 ns of
  settling, and ``convert16`` misses dc_linearity with 7.15 LSB at 10 bits. The other corners meet
  both rows, with steps within 0.3 % of -300 mV.
* First attempt: the start from power-up with six reset cycles gave these figures. Second attempt:
  sixteen reset cycles before the step (a copy of the settle deck at slow_cold, run by hand) gave
  22.21 ns and -321.7 mV, the same to 0.1 %. So the cause is not the CMFB settling after power-up,
  which we had suspected first.
* Cause: OTA1 latched low in the reset phase (see below). With the low-output detector the same bench
  reads -297.6 mV and 18.6 ns at slow_cold. The step is still 0.8 % short of -300 mV there. With
  the drawn first integrator the CI run gives 18.6 ns and -295.5 mV at slow_cold, and dc_linearity
  0.67 LSB.

Start-up at slow_cold
---------------------

* The ``startup`` bench reads 532 mV of common-mode error at slow_cold and 31.1 mV at slow_hot,
  1 us after the supply ramp, against 20 mV. tt reads 16.3 mV.
* At slow_cold an integrator has not reached its operating point after 1 us, despite the start-up
  clear switches. This is a likely common cause of the settling and dc_linearity misses at slow_cold.
* Mended by the low-output detector of the next entry. slow_cold now reads 2.4 mV.

OTA latched low in the reset phase
----------------------------------

* Seen at slow_cold in ``startup``: OTA1's outputs stayed below 0.35 V for 1 us, the summing nodes sat
  at 0.24 to 0.45 V, VC at 0.03 V and VQ at 0.78 V.
* Cause: in the reset phase the reset switch ties each summing node to its output and the clear switch
  ties it to VCM. With the output at ground the NMOS of the reset switch has the full supply as gate
  drive, so the divider leaves the summing node near 0.31 V. The pair then carries less than the
  fixed 40 uA of the load, and the CMFB, which controls only the rest of the load, can do no more than
  turn its part off. A DC sweep of OTA1 in its reset network, with the reset switches driven from a
  forced voltage instead of the outputs, gave outputs at ground for any forced voltage below 80 mV.
  OTA2 had the same state below 10 mV.
* First attempt: two small devices beside the pair (4 % of M1, gates on VCM) to keep the tail flowing
  into stage 1. The sweep then gave 2 mV at 0 V, a marginal escape, and the crossover at slow_hot fell
  by 2.5 MHz.
* Fix: a low-output detector in both OTAs. A weak pull-up of about 1 uA holds node K against two
  devices gated by the outputs. When both outputs sit below about 0.3 V, K rises and two sinks pull
  XP and XN down, whatever the pair and the CMFB do. The sweep now gives outputs at 0.29 V (OTA1) and
  0.32 V (OTA2) with the forced voltage at ground at slow_cold, and no stable low state at any corner
  or crossing (sf and fs at 1.08 V and 0 C). K sits below 2 mV in normal operation at every corner.

Static common-mode error from the fixed load
--------------------------------------------

* The CMFB left 12 to 20 mV at tt and 28 to 31 mV at slow_hot and fast_cold.
* Cause: the fixed load copied IBIAS through a PMOS mirror while the tail is an NMOS mirror whose
  current moves from 114 uA (slow_cold) to 142 uA (fast_cold). The CMFB had to supply 12 to 26 uA
  through its diode-loaded pair, balanced at 16 to 21 uA, and a diode-loaded pair turns each uA of
  imbalance into about 6 mV.
* Fix: the fixed loads copy a replica of one side of the input stage (MNR, a copy of MNB, under MR1 on
  VCM, into the diode MPD), so their current tracks the tail. The CMFB tail was then trimmed to the
  remaining current. In DC OTA1 is now within 2.6 mV at every corner.
* OTA2 kept 8 mV of spread, because its cascode bias current (MNC, about a quarter of its tail) comes
  from MPC, which leaves saturation at slow_hot (7.9 uA against 9.6 uA). We widened OTA2's CMFB pair to
  16 um for gain. OTA2 is within 4.9 mV in DC.

CMFB controlling the whole load
-------------------------------

* A first fix of the static error put all of OTA1's stage-1 load under the CMFB (M3B three times
  MQD, no fixed load). The static error fell below 4 mV, but the common-mode phase margin fell to
  25 to 34 degrees and the gain at slow_hot to 66.3 dB.
* Cause: the threefold gate area on VQ moved its pole down to the common-mode crossover, and the
  controlled load at L = 1u has a lower output resistance than the fixed load at 2u.
* Fix: the replica of the entry above, which keeps the CMFB on a small part of the load.

CMFB pair too narrow for the tail at slow_cold
----------------------------------------------

* Narrowing the CMFB pair to 2/1 um, to lower the common-mode crossover, gave 69 mV of static error at
  slow_cold.
* Cause: the strongly inverted pair needs more gate voltage than VCM leaves above the CMFB tail, which
  drops out of saturation.
* Fix: the pair stays wide (8/0.5 um in OTA1, 16/0.5 um in OTA2).

Charge injection of the CMFB switches
-------------------------------------

* With the CMFB switches grown to 1/2 um at L = 0.3u, for 0.1 % settling within a phase at slow_cold,
  an OTA in unity feedback with running clocks read 4 to 7 mV more common-mode error than in DC.
* Cause: the PMOS half of each gate, twice as wide as the NMOS half, injects more channel charge onto
  VC and the refresh capacitors than the NMOS half removes.
* Fix: equal widths, 1/1 um at L = 0.3u. The clocked error is then within 0.5 mV of the DC error. The
  gate has 13 kOhm at slow_cold, so a refresh of 98 fF through two gates settles to 0.1 % in 18 ns.

Second integrator common mode moves with the phase
--------------------------------------------------

* In the whole core OTA2's output common mode reads 2.4 mV in phase 1 and -5.8 mV in phase 2 at
  slow_cold, and 8.2 mV (tt) and 10.1 mV (fast_cold) in the middle of phase 1, where the same OTA in
  unity feedback with ideal clocks reads within 1.5 mV.
* Cause, in part: the CMFB switches inject charge unevenly when PHI2 and PHI2_B do not switch at the
  same instant. A skew of 0.4 ns moved OTA2's common mode by 3 mV and OTA1's by 2 mV in the
  unity-feedback bench. Doubling OTA2's CMFB capacitors removed little of it.
* Not mended yet. The startup rows hold at 20 mV, but the plan's 5 mV is missed by OTA2 at tt,
  slow_hot (14.4 mV) and fast_cold.
* A trial with OTA2's CMFB switches at 0.5/0.5 um read 5.6 mV at tt in ``startup``, against 8.2 mV.
  Those switches still refresh 49 fF to 0.1 % in 20 ns at slow_cold. Not yet run at the other corners.

First integrator common mode from the drawn CMFB wiring
-------------------------------------------------------

* ``settle`` on the extracted first integrator read cm1_error_mv -28.6 at tt and -30.4 at
  fast_cold at the end of the -300 mV DAC step, and -15.8 at tt on the schematic. OTA1 alone in
  unity feedback holds VCM within 4.4 mV.
* The waveforms of ``settle`` at tt (extracted) show no single static error. In the reset cycles
  the output common mode sat 13 to 25 mV high in phase 1 and -3 to +6 mV in phase 2. In the step's
  phase 2 it fell from +17 mV to -27.5 mV while VC fell only from +4.7 to -13.2 mV. VBP jumped by
  about 3 mV at every phase edge and relaxed over about 15 ns, and VBN fell by 1.2 mV in the step.
* Cause 1, the sense network. In phase 2 VC, RBP and RBN form one island. The extraction gave it
  52 fF to the N side (OUTN, RAN) against 16 fF to the P side. RAN's track ran beside RBP's, the
  CMFB switches lay in the order S1A to S1D, S2A to S2D, and the risers of CSP and CRP sat 1.5 to
  2.5 um from the OUTN risers of the two leftmost array columns. The CMFB therefore weighted OUTN
  about 8 % more than OUTP, which reads the full-scale step as about 12 mV of common mode and the
  larger x1 of a conversion as more. A copy of the deck with VBN and VBP tied to ideal sources
  held the reset cycles within 2.6 mV and still read -17.0 mV at the end of the step, with VC at
  -2.2 mV.
* Cause 2, the bias nets. VBP ran beside PHI2_B (3.7 fF), VBN beside OUTP (20.7 fF, against 8.3 fF
  to OUTN) and O1N (12.8 fF), and VC beside VCASC (17.6 fF). VBN (about 2.5 pF on the 10 uA diode
  XMNB) and VBP (about 1.3 pF on XMPD) recover over tens of ns. Every mV on either moves the
  stage-1 currents by 0.3 to 0.7 uA per side, and the CMFB amplifier needs 6 to 7 mV at VC for each
  uA.
* Fix, in the layout only. The sense nets run as one mirrored group, OUTP RAP RBP VC RBN RAN OUTN,
  in every OTA track row and among the risers. The CMFB switches are placed mirrored, and the four
  CMFB capacitors are mirrored about x = 178.48, between an OUTN and an OUTP column riser, 1 um or
  more from each. VBN, VBP and VC have only quiet neighbours, VSS shield tracks separate clocks,
  outputs and the O1 nodes from them, and O1P and O1N have alike neighbours. The island's coupling
  to the two sides now differs by 1.7 fF. DRC and LVS pass.

``settle``, extracted, before and after (``signoff sim signoff/wavstep.toml settle --corner C``):

==========  =====================  =====================  =====================
Corner      cm1_error_mv           settle_ns              step_mv
==========  =====================  =====================  =====================
tt          -28.6 before, -9.1     10.3 before, 7.7       -300.6 before, -300.2
fast_cold   -30.4 before, -10.6    10.2 before, 13.5      -301.2 before, -300.2
slow_cold   -17.1 before, -1.5     18.6 before, 19.1      -295.5 before, -295.7
slow_hot    -9.8 before, +4.2      15.5 before, 17.3      -299.1 before, -299.0
==========  =====================  =====================  =====================

The figures before are the CI run's, except tt, which we ran again. No device changed, and
``stability`` simulates the schematic. We ran it at tt (dm1 66.1 degrees, cm1 58.2, reset 71.9)
and at fast_cold (61.5, 55.7, 74.5).

Still open:

* The remaining error is static. With the step moved to the thirteenth cycle (a copy of the tt deck
  on the first version of this fix) the reset cycles settle to -8.7 mV in phase 1 and -6.0 mV in
  phase 2, with VC at -4.7 and -2.3 mV, and the step reads -11.4 mV. About -3 mV of it is VC, the
  CMFB amplifier's DC error (-2.8 mV for OTA1 in DC at tt), and about -4 mV lies between VC and the
  outputs. We have not separated the latter. The charge that the refresh switches leave on the
  island each cycle is the likely source. The six reset cycles of ``settle`` end before the
  start-up has died out, so its reading depends on the start as well.
* At fast_cold the differential output settles to 0.05 mV in 7.5 ns and then drifts by 0.4 mV
  while the common mode falls from -8 to -15 mV and recovers, so settle_ns reads 13.5 ns. The
  common mode's slow recovery after the step's slewing kick, not the differential loop, sets that
  figure. The first drawing read 10.2 ns there. We have not found why its drift stayed smaller.
* Settling got slower at three corners (slow_hot 17.3 ns against 15.5, fast_cold 13.5 against
  10.2, slow_cold 19.1 against 18.6) and faster at tt (7.7 against 10.3). All four meet the 20 ns
  row. slow_hot and slow_cold miss the plan's 15 ns, as before. The shields add about 50 fF of
  wiring to VSS on each output. We have not split the change between that load and the
  common-mode tail.
* Not run on this drawing: the ``startup`` bench, the whole-core benches and the planted layout
  fault.

Offset contributors
-------------------

* The first cut's whole-core offset at P = 32 had a spread of 1.75 mV and a mean of -0.95 mV over
  16 samples, where the OTA offsets with the plan's factors explain only 1.07 mV. We split it with
  the integrators alone before any redesign.
* Bench ``stage_offset`` (``benches/stage_offset.sp``): the first integrator loaded by the second,
  the clock generator and the DAC drivers as in ``settle``, the input at VCM through 50 Ohm per
  side, six reset cycles after the 20 ns power-up and then eight loop cycles with the decisions
  forced to m = 4, 3, 3, 4. Plain alternation of 4 and 3 keeps x1 bounded but moves x2 by
  VREF/28 a cycle, so we use the period of four, over which v, x1 and x2 all return in the ideal
  loop. The bench reads the held x1 and x2 20 ns into each phase 1 and each OTA's own offset from
  its summing nodes at the end of the last reset phase.
* With every error of a stage lumped into an own offset e1 (input units) and e2 (at the second
  integrator's input), and the states r1 = x1[0] and r2 = x2[0] that the reset leaves, the loop
  equations give e1 = (x1[8] - x1[0])/4 and e2 = (x2[8] - x2[0] - x1[0] - ... - x1[7])/8. The offset
  row reads u from the decisions and x2[P+1], which then carries

  ``u_read = u + e1 + 4 (r1 + e2)/P + 4 r2/(P (P + 1))``

  so at P = 16 the weights are 1 for e1, 0.25 for r1 and e2 and 1/68 for r2. The bench prints this
  sum as ``offset16_mv``. With a plain reset (r1 = -Vos1, r2 = -Vos2) and e1 = -2 Vos1,
  e2 = -2 Vos2 it gives the plan's factors 2.25 and 0.52.
* The kit draws mismatch in netlist order, so the same seed gives other draws in another deck. The
  ``ota_offset`` bench on seeds 1 to 16 (OTA1 sigma 0.410 mV, OTA2 0.773 mV) therefore serves as a
  check of the spread only, and the breakdown uses each OTA's offset read in the same run.

Cause
~~~~~

The start-up clear switch turns the reset into a divider. In the reset phase the reset switch
(4/8 um TG, about 900 Ohm at tt if scaled from the 20/40 um figure) ties each summing node to its
output while the clear switch (20/40 um TG, 180 Ohm) ties it to VCM. The OTA then holds its summing
nodes at its offset Vos1 and its output at Vos1 divided by the divider's ratio, and Ci1 keeps that
state when the switches open. Over the 16 samples x1 at the end of reset is -6.07 Vos1 + 0.07 mV,
with 0.33 mV of residual sigma, which we take to be the two switches' mismatch acting on the OTA's
11 mV mean common-mode error. The plan and the reference loop (``wavstep/loop.py``) take x1[0] as
OTA1's offset alone. Every loop cycle adds the extra 5 Vos1 of x1 to x2, which adds 1.27 to OTA1's
factor at P = 16. The second integrator's divider (2/4 against 5/10 um) leaves x2[0] near -3 Vos2 on
average, which costs little because r2 weighs 1/68.

Breakdown
~~~~~~~~~

The main run is ``stage_offset`` on seeds 1 to 16 at tt on the schematic. The split deck
``stage_offset_split`` quiets the MOS mismatch of chosen groups while every other device keeps its
draws, so a variant and the main run differ sample by sample in the quieted group alone. With both
OTAs quiet (samples 1 to 8), the change of e1 against the main run is 2.22 Vos1 in every sample
(sigma 0.03), which also shows that the draws line up. Their in-place OTA offsets read below
0.0015 mV. The runs, each at two samples at a time:

* ``signoff sim corners/offset_breakdown.toml stage_offset --corner tt --samples 16 -j 2``
* ``signoff sim corners/offset_breakdown.toml stage_offset_split --corner tt --samples 8 -j 2
  --at ota1_mm=0 --at ota2_mm=0``
* the same with ``--samples 4`` and every group of the deck at 0
* ``signoff sim signoff/wavstep.toml ota_offset --corner tt --samples 16 -j 1``

Input-referred at P = 16:

=============================================  ===============  ============  ==========  ==========
Contributor                                    At the OTA       Input sigma   Input mean  Samples
=============================================  ===============  ============  ==========  ==========
OTA1 per cycle, factor 2.22                    sigma 0.436 mV   0.97 mV       +0.18 mV    16, main
OTA1 through x1 after reset, factor 1.52                        0.66 mV       +0.12 mV    16, main
OTA1 in all, factor 3.74                                        1.63 mV       +0.30 mV    16, main
OTA2 per cycle and reset, factor 0.62          sigma 0.715 mV   0.44 mV       +0.04 mV    16, main
First integrator, all but OTA1, per cycle                       0.15 mV       +0.12 mV    8, split
First integrator, all but OTA1, reset state                     0.07 mV       +0.02 mV    8, split
Second integrator, all but OTA2                                 0.08 mV       -0.01 mV    8, split
All but the OTAs                                                0.18 mV       +0.13 mV    8, split
Total, ``offset16_mv``                                          1.72 mV       +0.38 mV    16, main
=============================================  ===============  ============  ==========  ==========

* The OTA rows take Vos1 and Vos2 of all 16 samples times the factors that the split measured.
  OTA1's factor at P = 16 is 3.74 against the plan's 2.25. The per-cycle part is 2.22 instead of 2,
  because the top plates, which go from VCM to the summing node every cycle, carry about 0.44 pF
  besides Cs1 and Cdac1. The schematic's wire loads there are 0.12 pF, and the rest is the
  capacitance of the 20/40 um TOPCM and TOPSUM switches. The reset part is 0.25 times 6.07 where
  the plan has 0.25 times 1.
* OTA2's factor is 0.62 against 0.52, for the same two reasons: 2.29 per cycle on the 0.5 pF
  capacitors and x2[0] near -3 Vos2.
* The OTA offsets read in place have a sigma of 0.436 and 0.715 mV over these 16 draws, against
  0.410 and 0.773 mV from ``ota_offset`` on the same seeds and 0.488 and 0.671 mV from its 30
  samples.
* Everything but the OTAs together stays within the plan's 0.5 mV: the charge injection and
  feedthrough of the sampling and DAC switches, the DAC's unit mismatch and the other capacitor
  ratios, the reset and clear switches' injection and their mismatch against the common-mode
  error. The CMFB's switches sit inside the OTAs and count with them.
* A second variant quiets every MOS group of both integrators (samples 1 to 4), which leaves the
  capacitor mismatch: 0.19 mV sigma and +0.05 mV mean at the input, mostly per cycle in the first
  integrator. Against the first variant, the MOS of the sampling, DAC, reset and clear switches give
  0.11 mV sigma and +0.13 mV mean. Four samples fix neither figure better than to a factor of
  about 1.5, but both are well inside the 0.5 mV line.
* The unmismatched run of the same bench gives 0.004 mV, so the means above are the averages of
  these draws (the total's standard error is 0.43 mV), not systematic offsets.
* The bench's equivalent of the first cut's matched-filter figure at P = 32 is 1.43 mV sigma and
  +0.32 mV mean, against 1.75 and -0.95 mV from the whole core on other draws. With OTA1's factor at
  P = 32 near 3.0 instead of 2.16, the 30-sample 0.488 mV explains about 1.45 mV.
* Every sample's output common modes at the last reading lie between -2.5 and +27.9 mV (first
  integrator) and +2.6 and +20.0 mV (second) from VCM, so no OTA railed. e1 and e2 read over the
  first four cycles and over the second four agree to 0.003 mV (e1) and 0.04 mV (e2), so the CMFB
  had settled.

Changes that meet the budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We recommend the following, none of them trim. The factors are those measured above.

1. Open the start-up clear switches before the reset switches, for instance by closing them only
   in phase 1 of a reset cycle, so that each integrator ends its reset in plain unity feedback.
   OTA1's factor falls from 3.74 to 2.47 and OTA2's from 0.62 to about 0.59. This alone brings the
   16-sample sigma from 1.72 to about 1.2 mV. The ``startup`` bench must then show that the clear
   still removes the latched state at slow_cold.
2. Bring OTA1's offset to at most 0.32 mV (0.79 mV at the input with factor 2.47), for instance an
   input pair of twice the area and longer PMOS loads, at the cost of summing-node capacitance,
   which the settling row must absorb. Correlated double sampling in the first integrator, with the
   top plates sampled on the summing nodes in phase 1, removes OTA1's per-cycle and reset terms
   instead and leaves OTA2 and the rest, about 0.5 mV.
3. Bring OTA2's offset to at most 0.5 mV (0.3 mV at the input), for instance a pair of twice the
   area.
4. Nothing else needs to change for the offset: the non-OTA terms sum to 0.18 mV against 0.5 mV.

With changes 1 to 3 the input-referred sigma is about 0.9 mV (0.79, 0.30 and 0.18 mV), and a mean
like this run's shrinks with it to about 0.2 mV. The reference loop and the model take r1 and
r2 as the reset leaves them, not as the OTA offsets (design review R13).

Not run
~~~~~~~

* Any corner but tt, any supply but 1.2 V, and the extracted first integrator.
* The whole-core ``offset`` bench, so no sample of it is set against this bench's prediction.
* Any of the recommended changes. Their effects above are computed from the measured factors.
* The split with both OTAs quiet on samples 9 to 16, the split into capacitors and switches on
  samples 5 to 16, a split by single switch group, and a split of the OTAs' own offsets by device.

Reset-phase margin without the clear switch
-------------------------------------------

* The offset breakdown showed that the strong clear switch (20/40 um against the 4/8 um reset
  switch) left x1[0] at six times OTA1's offset. Without any clear switch, the ``stability`` bench
  gave 41.4 degrees (OTA1) and 40.3 degrees (OTA2) of reset-phase margin at fast_cold, against the
  project's 45 degree rows, because each OTA then resets in unity feedback.
* Cause: the divider of the clear and reset switches sets the feedback factor of the reset phase,
  and the same divider multiplies the offset that the reset leaves. A factor of six gave margin and
  offset, a factor of one neither.
* Fix: a clear switch as strong as the reset switch (4/8 um in the first integrator, 2/4 um in the
  second), a divider of two. The reset-phase margins are now 59.9 degrees (OTA1, slow_cold) and
  81.4 degrees (OTA2, fast_cold) at worst, and OTA1's offset counts 2.72 times at the input at
  P = 16 instead of 3.74, by the breakdown's factors. The detector inside each OTA, not the clear
  switch, ends a start-up at ground (``startup`` at slow_cold reads 1.8 mV).

ngspice applies options inside a false .if
------------------------------------------

* The whole-core deck first chose its solver with ``.if (tight == 0)`` around an ``.options`` line.
  A small diode deck ran the same number of iterations with the condition false, and even with
  ``.if (1 == 0)``, as with the options line alone.
* Fix: the bench command removes the options line itself for the tight comparison runs.

Trapezoidal integration in the power-up of a mismatch sample
------------------------------------------------------------

* With method=trap at reltol 1e-3, the sixth offset sample at tt stopped with "Timestep too small"
  at 14.5 ns, in the supply ramp, and samples 2 and 3 ran past 22 CPU minutes where the others took
  about 12.
* Fix: method=gear at reltol 1e-3. Samples 1 and 4 gave -0.7376 and +0.4519 mV with gear against
  -0.7341 and +0.4551 mV with trap, the same decisions.

Whole-core cost after the start-up and layout changes
------------------------------------------------------

* A P = 16 conversion with its reset cycles cost about 11 CPU s a cycle at tt with the first cut's
  circuits and trap at 1e-3, and about 34 s a cycle after the OTAs gained their detector and replica
  and the first integrator lost its wire loads to the layout, with either trap or gear.
* A run with the first integrator's old wire loads added back to its schematic had not finished after
  10 CPU minutes, where the runs without them took 11 to 12, so the wire loads are at most a small
  part of it.
* A second look timed the offset bench's deck by hand (tt, mismatch sample 1), stopped at 470 ns,
  which is the 20 ns ramp and 9.4 cycles. With the extracted first integrator it took 213 CPU s:
  2 634 timepoints (594 of them rejected), 11 326 Newton iterations and 16.6 ms of device loading
  an iteration for 1 307 MOS devices. The same deck with the first integrator's schematic, which has
  433 MOS devices fewer because the extraction splits every finger, took 215 s, with 17 560
  iterations of 11.0 ms. The extracted wiring capacitance helps Newton more than its devices cost.
* The accepted timepoints show where the time goes. Each CLK edge starts about 4 ns of 50 ps steps
  (about 85 points), while the clock generator's phases, the switches, the OTAs' slewing and the
  comparators follow one another. The rest of each half period runs at the 1 ns cap of the print
  step, five points in 5 ns. A cycle has about 210 accepted points and 4.3 iterations a point.
* Settings tried on the same deck, CPU s to 470 ns:

  ============================================================  =======
  Setting                                                       CPU s
  ============================================================  =======
  gear at 1e-3, 1 ns print step (the benches' setting)          213
  kit capacitor model without its 55 mOhm series resistor        208
  largest step 2.5 ns                                           stopped at 9 ns, timestep too small
  largest step 2.5 ns and 1 TOhm from every node to ground      196
  gear at 2e-3 from 100 ns on                                   166
  trap at 1e-3 from 100 ns on                                   160
  trap at 2e-3 from 100 ns on                                   148
  ============================================================  =======

* Over the 370 ns after 100 ns, the last three cost 17.3, 16.5 and 14.9 s a cycle against 23.5. None
  of them halves the cost, and each needs the recorded comparison with gear at 1e-4 before it may
  stand, which we have not run. The plan's 900 whole-core cycles with two reset cycles would still
  take 220 to 260 CPU minutes at these rates, before the other benches.
* Not mended. The budget needs fewer device evaluations a cycle, for instance fewer devices switching
  at each edge, or fewer simulated cycles. The README records the CPU time of every bench from the
  CI run, against the plan's budget.
* Third attempt. Magic writes one device for each finger, so the extracted first integrator had
  433 MOS devices where its schematic has 199 with ``ng`` fingers. ``make layout`` now extracts the
  drawing itself (``layout/extract.tcl``, capacitance only, as signoff does) and
  ``layout/merge_fingers.py`` joins the fingers of each device again, with the summed width, ``ng``
  and the summed junction areas. The 451 fingers of the present drawing become 136 devices. signoff takes it
  as the block's ``extracted`` netlist, and its LVS and capacitance checks pass on it. The whole
  core then has about 1 010 MOS devices.
* The same deck as above, input 3 of ``convert16`` at tt run by hand to 470 ns on one thread, on
  commit 2586458's circuits, CPU s:

  ==============================================================  =======
  Netlist and setting after the power-up                          CPU s
  ==============================================================  =======
  signoff's extraction, gear at 1e-3 (the setting before)          250
  fingers merged, gear at 1e-3                                     203
  fingers merged, gear at 2e-3                                     154
  fingers merged, trap at 1e-3                                     165
  fingers merged, trap at 2e-3                                     151
  ==============================================================  =======

* Gear at 2e-3 after the ramp failed its comparison with the tight setting (``make
  solver-check``, on commit 2872da6). Input 3 of ``convert16`` at slow_cold stopped with
  "timestep too small" 1.0 us into the run. So the decks stay at gear 1e-3 after the ramp, and of
  this attempt only the merged fingers stand, about a fifth of the cost. The merged netlist moves
  ``settle`` at tt, see "Settling figure at tt moves with the netlist's numerics".
* At both 2e-3 and 1e-3, input 1 of ``convert16`` at tt (-0.4908 V) gave code -26856 where the
  tight run gave -26822, 0.53 LSB at 10 bits against the 0.25 LSB that a looser setting may move
  a code. The decisions differ in the last two cycles only (...0101 against ...0110), and the
  input read from the decisions and the final x2 agrees within 0.0014 mV (-490.8807 against
  -490.8793 mV). The analog state is the same; x2 sat at a comparator threshold in the last
  cycles, where any difference in the solution decides the bit. The other conversions at
  1e-3 gave the same codes as the tight runs (README, Simulation cost).
* A later timing of one stretch at a time (entry "Whole-core cost from the first cut to the
  present circuits") found that the 34 s a cycle above were read while the decks simulated the
  first integrator's schematic, and that neither the start-up detector and replica nor the
  drawing raised the cost of the extraction that the benches simulate.

Offset of the second OTA
------------------------

* ``ota_offset`` at tt gave OTA2 a sigma of 0.750 mV over its 30 samples against the 0.6 mV row.
* We split it with ``ota2_offset_split`` (``benches/ota2_offset_split.sp``, in
  ``corners/offset_breakdown.toml``), a copy of ``ota_offset`` in which every MOS device of OTA2 sits
  in a wrapper that can quiet its mismatch, as in ``stage_offset_split``. With every group on it
  gives the figures of ``ota_offset`` sample for sample. Each run below leaves one group on:
  ``signoff sim corners/offset_breakdown.toml ota2_offset_split --corner tt -j 2 --at pair_mm=0 ...``.
* Cause: the input pair (100/1 um, 0.39 mV sigma per device) and the stage-1 loads, which were
  small (2/1 and 4/1 um) and carry a gm of a fifth of the pair's. The cascodes gave a little through
  the pair's output conductance. The output stage, the CMFB, the bias and the detector give nothing
  differential.
* Fix: a pair of 196 um2 at W/L = 100, longer loads, and a CMFB that keeps its phase margin with
  them. The sizes are in the table below. A controlled load of 8/2 um with a one-to-one diode cut
  OTA2's common-mode margin at tt to 38.5 degrees, from the gate area on VQ. At 3/1.5 um it needs
  so much gate drive that MCA leaves saturation at slow_hot. So the controlled load is 6/1.5 um and
  its diode MQD 9/1.5 um, with MCT grown to match, which costs about 11 uA from VDDA.
* A pair of 200/1 um gave the same offset, but its lower gate voltage raised TAIL and with it VCASC,
  so that MPC lost more current at slow_hot and the static common mode there reached 14 to 19 mV
  in DC. With W/L = 100, a wider cascode and a wider MNC, the pair stays 50 mV above saturation at
  slow_hot and VCASC sits lower. MCT at 13.1 um then centres the static error over the corners.

=========================  ==============  ==============
Device                     Before          After
=========================  ==============  ==============
M1, M2 (pair)              100/1 um        140/1.4 um
M1C, M2C (cascodes)        6/0.5 um        36/1 um
MNC (cascode bias diode)   1/1 um          1.5/1 um
M3A, M4A (fixed load)      2/1 um          4/2 um
MPD (replica diode)        4/1 um          8/2 um
M3B, M4B (controlled)      4/1 um          6/1.5 um
MQD, MQE                   4/1 um          9/1.5 um
MCT (CMFB tail)            8.5/1 um        13.1/1 um
=========================  ==============  ==============

OTA2's offset sigma at tt over the 30 samples, with one group on at a time:

=========================  ==============  ==============
Group                      Before          After
=========================  ==============  ==============
Input pair                 0.621 mV        0.450 mV
Loads, fixed part                          0.146 mV
Loads, controlled part                     0.174 mV
Loads, both                0.492 mV
Cascodes                   0.110 mV        0.034 mV
Output stage               0.007 mV        0.005 mV
CMFB, bias, detector       below 0.001 mV
All (``ota_offset``)       0.750 mV        0.515 mV
=========================  ==============  ==============

``stability`` of OTA2 (phase margins in degrees, crossover in MHz, DC gain in dB), before and after.
The before figures at slow_cold were not run.

==========  ===========  ===========  ===========  ============  ===========
Corner      dm2          cm2          reset        crossover     gain
==========  ===========  ===========  ===========  ============  ===========
tt          85.2, 78.2   68.0, 56.6   84.0, 64.6   48.7, 44.1    69.9, 72.9
slow_hot    85.7, 78.4   69.7, 60.3   86.5, 66.9   35.3, 31.9    63.7, 62.0
slow_cold   81.5         58.6         69.1         41.1          73.6
fast_cold   83.1, 75.8   65.0, 52.2   81.4, 62.4   61.2, 54.7    70.8, 73.8
==========  ===========  ===========  ===========  ============  ===========

* Static common mode of OTA2 in ``ota_offset`` without mismatch (``--samples 0``), before and after:
  -1.0 and -1.1 mV at tt, 5.6 and 2.9 mV at slow_hot, -4.2 and -4.1 mV at slow_cold, 0.0 and
  0.2 mV at fast_cold.
* ``startup`` at tt reads 11.6 mV for OTA2's common mode (4.2 mV for OTA1), where the entry on the
  common mode that moves with the phase records 8.2 mV before this change. The DC error at tt did
  not move, so the clocked part grew. The row's 20 mV holds, the plan's 5 mV is missed as before.
* Not run: ``startup`` at the other corners, ``settle``, the whole-core benches, and the second
  integrator's own 1 % settling. The crossover at slow_hot fell from 35.3 to 31.9 MHz, so that
  settling needs a check in the whole core.

Start-up stopped in the supply ramp at ss_fast_passives
-------------------------------------------------------

* The first ``make crossed`` run of ``startup`` at ss_fast_passives, with the first integrator's
  schematic, stopped at 161.3 ns with "Timestep too small ... trouble with node vdda", while VDDA
  was at 0.87 V in its 200 ns ramp. We reproduced the stop at the same instant with
  ``signoff sim --schematic`` and read the waveform.
* Cause: comparator 4 of the flash had no input. In the reset both integrators hold x2 at exactly
  zero in a run without mismatch, and both reference gates of comparator 4 sit on tap 14, so the
  comparator and its SR latch are perfectly balanced. The SR latch had stayed at mid-rail since the
  ramp began (HOLD 0.42 V, HOLD_B 0.44 V at VDDA 0.84 V), with D4 at 0.40 V into the DAC drivers.
  At the comparator clock edge near 157 ns its regeneration nodes fell together to 0.40 V and hung
  there for 3 ns. The step collapsed at 161.3 ns, as they began to part on rounding error alone.
  VDDA is the node that ngspice named because it carries the current of every stage involved.
* This is not a start-up fault of the converter. A real comparator has an offset (the plan allows
  a sigma of 7 mV) and noise, so it never sees an exactly balanced input. Only idle reset cycles
  hold x2 exactly on comparator 4's threshold, and the logic discards their decisions.
* Fix in the bench: ``benches/startup.sp`` shifts the flash's x2 input by 1 mV (``vflashoffset``),
  the plan's comparator resolution figure. With it, the schematic run at ss_fast_passives ran to
  the end (cm1 -0.34 mV, cm2 +3.37 mV at 1.2125 us).
* The extracted first integrator breaks the balance by itself. The run without the shift at
  ss_fast_passives on the extracted netlist completed with cm1 7.41 mV and cm2 3.90 mV. The same run
  with the shift gave 7.40 and 3.87 mV and the same lock counts, so the shift does not move the
  figures. No other bench was changed. The whole-core benches also start with reset cycles, on the
  extracted first integrator, and they completed at the four locked corners in the CI run.

Settling at ss_fast_passives on the first integrator's schematic
----------------------------------------------------------------

* ``settle`` at ss_fast_passives read 22.05 ns with the first integrator's schematic, against the
  20 ns row. The extracted block, which every bench now simulates, reads 14.6 ns at the same
  crossing, so the row is met there. We ran the schematic again with ``--schematic`` (22.05 ns, the
  same figures) and read both waveforms.
* Cause on the schematic: the bench reads the final x1 at the instant TOPSUM falls through half
  the supply, and by then the top-plate switch has begun to open. Between 90 % and 50 % of that
  edge x1 moves by -0.19 mV on the schematic and by -0.04 mV on the extracted block. Through the
  phase x1 also drifts by about 0.02 mV/ns, because the reference pins (10 Ohm and 1 nF, as the
  plan drives them) recover from the DAC's charge with a 10 ns time constant. The OTA itself has
  brought x1 within about 1 mV of its end value 12 ns after the step. In the last 5 ns before the
  edge the schematic waveform lies 0.33 to 0.42 mV from the mid-edge value, just outside the
  0.3 mV band.
* Read from the same waveforms with the final value taken where TOPSUM falls through 90 % of the
  supply, settling is 15.5 ns on the schematic and 14.2 ns on the extracted block.
* Not changed. The bench is the one that the locked settling row uses at every corner, so moving
  its reading instant is for the lead to decide. Proposal: read the final value where TOPSUM starts
  to fall, and print the step across the opening edge as a figure of its own, since it is charge
  injection and not settling.

First integrator common mode at the crossings
---------------------------------------------

* ``settle`` misses the settle_cm1 row at three crossings: -24.5 mV (ss_fast_passives), -26.9 mV
  (sf_low_cold) and -27.4 mV (fs_low_cold), against 20 mV. ff_low_hot reads -14.5 mV. This is the
  open problem of the extracted first integrator's common mode that signoff/pending lists at the
  locked corners. The schematic at ss_fast_passives reads -10.3 mV.
* ``startup`` meets its rows at every crossing, but the plan's 5 mV only at sf_low_cold. The
  readings are 7.4 mV (cm1, ss_fast_passives), 12.9 and 17.2 mV (cm1 and cm2, ff_low_hot), and
  5.9 and 8.2 mV (fs_low_cold).
* Neither run reaches the plan's lock within 10 cycles. In ``startup`` the lock count ends at the
  last sample at every crossing (20.3 to 20.8 cycles). The schematic run at ss_fast_passives shows
  why for the second integrator: its common mode settles at +3.4 mV in phase 1 and -6.9 mV in
  phase 2, the symptom of "Second integrator common mode moves with the phase".
* After the CMFB wiring of the drawn first integrator was made symmetric (entry "First integrator
  common mode from the drawn CMFB wiring"), ``settle`` and ``startup`` ran again at every crossing,
  and ``stability`` with the resized second OTA. Every row is met. ``settle`` reads cm1 -3.2, +0.7,
  -7.4 and -8.4 mV and settles in 15.9, 9.5, 13.2 and 13.3 ns (ss_fast_passives, ff_low_hot,
  sf_low_cold, fs_low_cold). ``startup`` reads at most 8.6 mV for the first integrator and 18.4 mV
  for the second at ff_low_hot, the closest to its 20 mV row.
* Open against the plan: the 5 mV common-mode budget and the lock within 10 cycles, for both OTAs.

Flash thresholds at ss_fast_passives
------------------------------------

* The ``flash`` bench reads 6 wrong bits at ss_fast_passives. The other three crossings and tt read
  2, the outer thresholds of "Kickback moves the outer thresholds". At ss_fast_passives
  comparators 2, 3, 5 and 6 (thresholds of -171.4, -85.7, +85.7 and +171.4 mV) also decide wrong at
  the levels 5.4 to 5.7 mV inside their thresholds, so those thresholds moved inward.
* A hand-edited copy of the run deck at ss_fast_passives with every level 10 mV from its threshold
  decides those four correctly, so they moved by less than 10 mV. Comparators 1 and 7 still decide
  wrong there.
  With every level 15 mV from its threshold all bits are right, so the outer thresholds lie 10 to
  15 mV outward at this crossing.
* Likely cause, not proven: ss_fast_passives is the only crossing with the capacitors at bcs, 10 %
  small. The entry on kickback found the inner thresholds moving with the tap decoupling (8 um taps
  gave -11 mV), and the bcs corner shrinks the tap decoupling capacitors (XCDECOUPLE8 to
  XCDECOUPLE20 in wavstep_ladder) in the same direction.
* Open. Every threshold lies within 15 mV here, and the loop tolerates 21 mV. Proposal for
  wavstep_flash: a threshold search at this crossing and at slow_cold in 1 mV steps, and a
  comparator whose kickback does not reach x2 and the taps (a preamplifier or input isolation in
  wavstep_comparator), so that the thresholds no longer rest on a balance of capacitances that the
  passives corner moves.

Start-up solver setting not applied
-----------------------------------

* A first trial gave ``startup`` the line ``.options method=gear reltol={solver_reltol}``. At tt the
  loose and tight runs printed the same common modes to five digits and took the same 17 minutes.
  ngspice had kept the header's literal reltol of 1e-4, because a literal ``.options`` line in the
  deck overrides the header's and one with a parameter does not.
* Fix: ``option reltol=$&solver_reltol`` in the control block before ``run``, with the parameter
  passed through ``.csparam``. A later ``.param`` from ``signoff sim --at`` then sets it.
* That trial, which ran at the header's reltol with a 1 ns print step, stopped at fast_cold with
  "timestep too small" at 96 ns in the ramp. It ran before the bench's 1 mV flash offset came in,
  and the same corner and step then ran through at both settings.

Power-up stops of the whole core at reltol 1e-3
-----------------------------------------------

* A ``signoff run`` of signoff/wavstep.toml on the working tree, after the CMFB wiring change, lost
  mismatch sample 16 of ``offset``: ngspice stopped with "timestep too small" at 10.3 ns of the
  20 ns supply ramp. The other 40 whole-core runs went through.
* A 1 TOhm shunt on every node (``rshunt``) carried sample 16 through, but in the clean-clone CI
  run that followed, input 3 of ``convert16`` at slow_hot stopped the same way at 12.3 ns. The
  power-up at 1e-3 is fragile, and a small change only moves the stop to another run.
* Fix: the whole-core decks run the power-up at the header's reltol of 1e-4 and loosen it to 1e-3
  in the control block one cycle after the ramp (``stop when``, ``option``, ``resume``). The power
  measure moved into the control block, because a ``.meas`` line is evaluated at the stop. Every
  whole-core deck of that CI run (five inputs at four corners for P = 16, five at tt for P = 32,
  and the 16 offset samples) then ran through to 150 ns.

First integrator common mode under mismatch
-------------------------------------------

* The whole-core ``offset`` bench missed the project's offset_cm1 row in 3 of its 16 mismatch
  samples at tt, with 30.7, -21.9 and -28.5 mV at the final decision against 20 mV. OTA1 alone in
  unity feedback (``ota_offset``, 30 samples at tt) shows the same spread in DC: its output common
  mode ranges from -28.0 to +14.6 mV with a sigma of 10.1 mV, against 4.2 mV for OTA2.
* We split it with ``ota1_cm_split`` (``benches/ota1_cm_split.sp``, in
  ``corners/offset_breakdown.toml``), a copy of ``ota_offset`` in which every MOS device of OTA1
  sits in a wrapper that can quiet its mismatch. With every group on it gives the figures of
  ``ota_offset`` sample for sample. Each run below leaves one group on:
  ``signoff sim --samples 30 corners/offset_breakdown.toml ota1_cm_split --corner tt --at tail_mm=0 ...``.

  =======================================  ========================  ============
  Group                                    Devices                   Sigma, mV
  =======================================  ========================  ============
  Tail's copy for the fixed load (4/1 um)  MNR                       9.00
  Tail                                     M0                        3.46
  CMFB pair                                MCA, MCB                  3.41
  CMFB tail                                MCT                       2.27
  Replica diode and its pair copy          MPD, MR1                  1.46
  Bias                                     MPB, MPN, MNB, MPC, MNC   1.01
  CMFB diode loads                         MQD, MQE                  1.00
  Controlled load                          M3B, M4B                  0.94
  Fixed load                               M3A, M4A                  0.53
  Input pair, cascodes, output, detector   and the CMFB switches     0.08 or less
  All (``ota_offset``)                                               10.1
  =======================================  ========================  ============

  The nominal common mode is -3.5 mV, and the groups add in quadrature to 10.6 mV.
* Cause: every current that the fixed load and the tail disagree on must come from the controlled
  load, and the CMFB amplifier, a pair into diodes, needs 6 to 7 mV at VC for each uA of it.
  MNR is a single 4/1 um unit, so its 2 % current spread moves the fixed load of both sides
  together by about 1.6 uA. The CMFB pair and tails add their own offsets and current errors
  through the same low gain.
* Fix: MNR as four units of the tail (16/1 um, four fingers), MR1 (128/1 um) and MPD (32/2 um)
  scaled with it to keep the replica's current density, and M3A and M4A now one-to-one copies of
  MPD, so the fixed load keeps its 40 uA. The replica draws 30 uA more from VDDA. In
  ``ota_offset`` at tt OTA1's common mode now ranges from -10.2 to +8.1 mV with a sigma of
  5.08 mV. Without mismatch it moved by at most 0.011 mV at any corner (-3.51, +1.89, -3.11 and
  -2.72 mV at tt, slow_hot, slow_cold and fast_cold). The bias corner of the drawing moved left
  to make room, and DRC and LVS pass.
* In the whole-core ``offset`` bench (``signoff sim signoff/wavstep.toml offset --corner tt`` on
  commit be025b0) the first integrator's common mode at the final decision now lies within 20 mV
  in 15 of the 16 samples, and sample 3 reads -21.6 mV, against three samples up to 30.7 mV
  before. Its spread over the samples (sigma 11.7 mV) is more than twice that of OTA1 alone in
  DC, so the clocked CMFB adds an error of its own under mismatch, which we have not split.
* Still open: the CMFB pair and both tails give 3.4, 3.5 and 2.3 mV. A CMFB with more
  transconductance into the load would shrink every term, at a cost in common-mode phase margin
  (entry "CMFB controlling the whole load").

Settling figure at tt moves with the netlist's numerics
-------------------------------------------------------

* ``settle`` at tt read 7.54 ns on signoff's extraction of the drawn first integrator, 9.71 ns on
  our own Magic extraction of the same drawing with every finger a device, and 6.98 ns with the
  fingers merged (``signoff sim`` with each netlist as the block's ``extracted``). The step and the
  final value agree within 0.01 mV, and the common mode within 1.9 mV.
* The waveforms (x1 written out from copies of the run decks) differ by up to 10 mV during the slew
  at 328 to 331 ns and by less than 0.3 mV from 333 ns on. After settling, x1 moves by about
  0.5 mV as the common mode recovers from the step: it overshoots to 0.3 mV beyond its final value
  at 336 ns and rises to 0.2 mV inside the band's other edge at 340 to 345 ns. The figure is the
  last exit from a band of +-0.3 mV, so a change of 0.1 mV in that recovery moves it by several ns.
* Every version meets the 20 ns row with margin at tt. The same sensitivity broke the solver
  comparison of ``settle``: on the present circuits (commit 2872da6) steps of up to 0.2 ns gave
  8.68 ns at tt against 7.03 ns with steps held to 50 ps, where 0.2 ns is allowed. The other
  corners agreed within 0.05 ns. ``settle`` now runs with 50 ps steps, which costs about 2 CPU
  minutes more a run.
* Not mended: the common-mode recovery that moves x1 by 0.5 mV after settling.
* Magic lists the wiring capacitors of the extraction in an order that changes from run to run.
  A version of layout/merge_fingers.py that sorted devices and capacitors gave the same ``settle``
  figure at tt (7.03 ns), but its ``convert16`` conversions at tt had run 22 CPU minutes each
  without finishing, against 7.4 in the CI run, so we took it out again. Not understood; the node
  order that the sort sets is the likely cause.

Cost of the clkgen and startup benches
--------------------------------------

* In the CI run on commit 8e8b82c ``clkgen`` took 17 CPU minutes over the four corners and
  ``startup`` 24. The machine we measured on was shared and loaded, and the same deck took 281 and
  185 CPU s in two runs, so we judged each change by ngspice's own counts (``rusage`` in a copy of
  the run deck) as well as by CPU seconds.
* ``clkgen`` at tt took 36 424 Newton iterations for 9 985 accepted and 1 742 rejected time points,
  with 2 021 equations. Device loading was 90 % of the time. Three things set the cost.

  - The 50 ps print step capped the time step between edges. Each edge takes its own steps of 5 to
    20 ps, so a 0.5 ns cap alone cut the accepted points to 4 474 and moved no timing by more than
    2 ps.
  - A second generator took the controls 12 ns late, beside the one that took them on the edge. The
    late one yields every figure that a row or the plan uses, and the other only its own force
    margin (force_margin_ns, 25.6 ns at tt), which no row reads.
  - Dynamic and true gmin stepping both failed before source stepping found the operating point,
    which cost 24 of the 301 s.

* The bench now runs the one generator with the late controls, a 1 ns print step and source
  stepping from the start. Its schedule begins with the last loop cycle, with no cycle before it,
  and ends with the power window at 305.1 ns. At tt it takes 18 434 iterations for 3 508 accepted
  and 1 480 rejected points, with 1 069 equations, and 44 CPU s against 185 s for the old deck run
  in the same hour.
* Without the second generator the clock buffer drove half its load. The clock edge came earlier,
  every timing against CLK moved by 15 to 25 ps and late_force_margin_ns by 0.023 ns, more than the
  0.02 ns that we allow. Two kit gates now stand in for the second generator's clock inputs (an
  inverter into a NOR, and a NOR into 20 fF), which brings every timing back within 2 ps.
* The operating point leaves some second-stage latches high or half way despite the nodeset, in
  the old deck as in the new. The first rise of PHI1E loads the staged zeros into them, so the old
  deck's warm-up cycle carried no figure.
* Tried on the new deck at tt and not kept:

  ==========================================  ==========  =====================================
  Setting                                     Iterations  Worst timing change from the old deck
  ==========================================  ==========  =====================================
  1 ns print step (kept)                      21 332      0.004 ns
  largest step 5 ns                           20 761      0.005 ns
  reltol 3e-4                                 15 115      0.016 ns
  reltol 1e-3                                 9 719       0.050 ns (gated_min_width_ns)
  ==========================================  ==========  =====================================

  The larger step saves too little to matter. Reltol 3e-4 meets the 0.02 ns comparison at tt, but
  with too little room to rely on at the other corners, and 1e-3 misses it.
* ``startup`` at tt took 26 892 iterations for 4 891 accepted and 1 432 rejected points, with
  3 580 equations. About 107 points fall in each half period after the ramp, of which 18 run at the
  1 ns cap and the rest follow the edges. The row's microsecond after the 200 ns ramp, at the steps
  that the edges set, is the cost, and the bench holds no copy or stimulus that it can spare.
* The deck now saves only the five vectors that it reads, where it kept every node, starts from
  0 V without an operating point (278 iterations), and stops 0.75 ns after the reading, at the end
  of the last lock-count sample. That saves 1.1 % of the Newton iterations (26 892 against 26 586
  at tt, 26 031 against 25 729 at slow_cold). Run side by side, the old and new decks took 288 and
  246 CPU s at tt but 245 and 277 s at slow_cold, so any saving from the stored vectors lies within
  the machine's scatter.
* We kept the 1 ns print step of ``startup``, because the lock count needs a point in each of its
  1.5 ns sample windows. We kept its solver setting too, because it already sits 0.24 mV from the
  tight one (README, Simulation cost) against the 0.3 mV that we allow a change.

Before and after, ``signoff sim signoff/wavstep.toml BENCH --corner C`` on the same machine. A cell
gives the old deck's figure, then the new one's. Timings in ns.

==========================  ==============  ==============  ==============  ==============
``clkgen``                  tt              slow_hot        slow_cold       fast_cold
==========================  ==============  ==============  ==============  ==============
nonoverlap_min_ns           1.007, 1.008    1.598, 1.598    1.475, 1.476    0.706, 0.706
nonoverlap_max_ns           1.900, 1.898    2.982, 2.982    2.786, 2.786    1.335, 1.335
reset2_width_ns             23.832, 23.830  23.147, 23.146  23.279, 23.276  24.181, 24.180
gated_min_width_ns          23.092, 23.091  22.000, 21.998  22.198, 22.199  23.661, 23.660
late_ok                     1, 1            1, 1            1, 1            1, 1
late_force_margin_ns        14.549, 14.549  15.479, 15.478  15.272, 15.272  14.069, 14.069
control_window_ns           26.549, 26.549  27.479, 27.478  27.272, 27.272  26.069, 26.069
clkgen_uw                   61.54, 61.53    52.26, 52.23    52.13, 52.11    71.51, 71.50
worst change of any timing  0.004           0.003           0.005           0.002
accepted time points        9 985, 3 508    9 302, 3 405    9 523, 3 517    10 240, 3 526
CPU s                       289, 76         228, 72         274, 74         290, 73
==========================  ==============  ==============  ==============  ==============

============================  ==================  ==================  ==================  ==================
``startup``                   tt                  slow_hot            slow_cold           fast_cold
============================  ==================  ==================  ==================  ==================
cm1_error_mv                  -8.3661, -8.3666    2.9760, 2.9756      -5.9005, -5.9009    -9.2632, -9.2638
cm2_error_mv                  11.2365, 11.2354    13.3333, 13.3324    5.2238, 5.2229      12.8137, 12.8125
cm_lock_cycles                20.76, 20.76        20.76, 20.76        20.76, 20.76        20.76, 20.76
accepted time points          4 891, 4 886        4 558, 4 555        4 727, 4 723        5 092, 5 087
CPU s                         394, 377            377, 384            390, 365            373, 360
============================  ==================  ==================  ==================  ==================

* Every other figure that ``clkgen`` prints moved by less than 6 ps, and the pulse counts and
  dac_force_ok are unchanged. The new deck no longer prints force_margin_ns and the intermediate
  late_dacforce measures, whose nodes dac_force_ok reads.
* The waveforms of the new ``clkgen`` deck at tt show clean, monotonic phases with 1.1 ns between
  PHI1 and PHI2 each way and the early phases 0.65 ns ahead. RESET2 is high for 23.8 ns in phase 2
  of the reset cycle, TOPCM holds through it with only the non-overlap gap, TOPSUM stays off with
  coupling blips of 0.3 mV, and COMPCLK stays low through the two forced cycles.
* The new ``startup`` deck at tt starts smoothly from 0 V. VCM reaches 0.600 V at 210 ns. The first
  integrator's common mode overshoots to +330 mV late in the ramp and comes within 10 mV by 310 ns,
  and both integrators hold their final common modes within 0.01 mV from 800 ns on. The second
  reads +11.2 mV in phase 1 and -8.3 mV in phase 2, the phase dependence of the entry "Second
  integrator common mode moves with the phase", which is why the lock count ends at the last
  sample.

Reset memory of the first integrator
------------------------------------

* In the reset phase OTA1 holds its summing node, so Ci1 discharges through the reset switch alone,
  with tau = R Ci1, and the clear switch to VCM does not help. The 4/8 um TG at L = 0.3 um has
  about 2.7 kOhm mid-rail at slow_cold, so tau is about 11 ns against the 23 ns of the reset phase.
  Its comment claimed a short well inside half a cycle, which held at tt only.
* ``settle`` now resets both integrators once more after its step and prints the part of each
  output that the reset leaves, measured from each integrator's own reset state. On the old switch
  (``signoff sim signoff/wavstep.toml settle --corner C`` with the new deck) the first integrator
  kept 9.78 % at slow_cold and 0.314 % at tt. The second integrator (0.5 pF, 2/4 um) kept 0.021 %
  at slow_cold.
* Fix: the reset switch is now the sampler's 20/40 um TG, four fingers and eight fingers at
  L = 0.3 um, drawn in the sampler's row at the same pitch. The residue fell to the figures below
  (``settle``, extracted first integrator, runs in build/wave with a copy of the deck that writes
  the waveform). The drawing passes DRC and LVS, and the reset-phase margin of OTA1 fell from 59.9
  to 56.1 degrees at slow_cold, against the 45 of its row.

  ====================  ==============  ==============
  Corner                residue1_pct    residue2_pct
  ====================  ==============  ==============
  tt                    0.00065         0.00004
  slow_hot              0.00032         0.0132
  slow_cold             0.00006         0.0226
  fast_cold             0.00104         0.0000006
  ss_fast_passives      0.00001         0.0042
  ====================  ==============  ==============

  The second integrator's column was read before its bias change (entry "Second integrator
  settling"). The clean-clone CI run on commit ccd8e51 gives it at most 0.012 % (slow_cold).

* ``settle`` at the four crossings on the circuits of the CI run (commit ccd8e51,
  ``signoff sim corners/crossed.toml settle --corner C``): the first integrator keeps at most
  0.0004 % (ff_low_hot), the second at most 0.0009 % (ss_fast_passives), and the second settles to
  1 % in 17.8 ns at most (ff_low_hot). doc/crossed_corners.rst still holds the runs before this
  change.
* The waveforms at slow_cold show x1 at -293.5 mV before the reset, -0.84 mV in the middle of the
  reset phase and back to its reset state (0.014 mV) in the next phase 1. Opening the reset switch
  kicks x1 by about 1 mV at slow_cold and 4 mV at tt for a few ns, and the kick is gone by the
  middle of phase 1, where the second integrator samples.
* ``make memory`` on the whole core (commit 3175fc5), in LSB at 10 bits for P = 16 and at 12 bits
  for P = 32, against the figures of the entry "Memory between conversions" on the old switch:
  +0.0095 V after +0.4908 V and after -0.4908 V, from +0.0095 V after itself, moved by +1.031 and
  -0.375 LSB at P = 16 and slow_cold (before +10.875 and -11.531), by +1.312 and -1.812 LSB at P = 32
  and slow_cold (before +22.312 and -22.188), and by nothing at tt in either mode (before up to
  0.812). The reset now leaves 0.011 to 0.014 % of a full-scale x1. What still moves the codes at
  slow_cold is the DAC's, in the entry "DAC bottom plates that do not reach VCM".

Settling read before the switch opens
-------------------------------------

* ``settle`` read its final value at the middle of TOPSUM's falling edge, where the top-plate
  switches have begun to open and their charge reaches the summing node. It now reads it where
  TOPSUM falls through 90 % of the supply, and prints the step across the opening on its own
  (opening_step_mv, x1 in the middle of the next phase 1 less the final value).
* Both readings from the same waveforms (the runs in build/wave of the entry above, new reset
  switch, extracted first integrator):

  ====================  ==========  =========  ==================  ===============
  Corner                90 %        middle     final value moves   opening_step_mv
  ====================  ==========  =========  ==================  ===============
  tt                    9.18 ns     8.98 ns    0.044 mV            +0.10
  slow_hot              16.69 ns    16.99 ns   0.032 mV            -0.04
  slow_cold             18.55 ns    19.00 ns   0.050 mV            -0.51
  fast_cold             12.05 ns    13.45 ns   0.043 mV            +0.12
  ss_fast_passives      15.19 ns    15.64 ns   0.043 mV            +0.25
  ====================  ==========  =========  ==================  ===============

* The half edge lasts 0.09 to 0.18 ns and moves the final value by 0.03 to 0.05 mV, a sixth of the
  0.3 mV band, which is enough to move the last exit from the band by 0.2 to 1.4 ns either way.
  The figure at tt is the one most sensitive to it, as the entry "Settling figure at tt moves with
  the netlist's numerics" found.

Second integrator settling
--------------------------

* ``settle`` now prints the second integrator's settling time to 1 % of its step (settle2_ns), its
  error at the end of the phase against the ideal step c1 x1 - a2 VREF with VREF at the pins
  (error2_pct), and the step across the opening (opening_step2_mv). The step is -0.6 V.
* At slow_hot it read 20.09 ns, -3.08 % and -6.9 mV, at slow_cold 19.95 ns and -1.94 % (old bias,
  runs in build/wave). x2 was still moving when TOPSUM opened: -574.7 mV 1.5 ns before the opening,
  -587.3 mV in the next phase 1. OTA2's loop crossover at slow_hot, 31.9 MHz, gives a time constant
  of 5 ns, four of them in the phase. The offset resize of the second OTA, whose 196 um2 pair loads
  the summing node, had lowered it from 35.3 MHz.
* Three compensation changes failed their margin rows in ``stability`` (worst of the four corners):

  =====================================  ==================  ========  ========  ========
  OTA2 compensation                      crossover slow_hot  dm2       cm2       reset
  =====================================  ==================  ========  ========  ========
  Cc 14x14 um, Rz 1x16 um (as before)    31.9 MHz            75.8      52.2      62.4
  Cc 11x11 um                            47.1 MHz            58.2      31.8      40.6
  Cc 12x12 um, Rz 1x22 um                42.9 MHz            69.3      42.0      51.0
  Cc 12x12 um, Rz 1x28 um                45.2 MHz            72.6      44.6      43.0
  =====================================  ==================  ========  ========  ========

* Fix: OTA2's NMOS reference and cascode bias take 1.5 times the 10 uA from the bias block (MPN and
  MPC 6/1 um), so the tail, the output sinks, the CMFB tail and the load replica all carry 1.5 times
  their current. The crossover at slow_hot rose to 42.6 MHz with every margin above its row (dm2
  77.4, cm2 53.1, reset 55.7 degrees at fast_cold). At slow_hot ``settle`` then reads 18.89 ns,
  -1.96 % and -2.7 mV, and the residue 0.0046 %. ``ota_offset`` gives OTA2 0.508 mV sigma at tt.
* The DC gain of OTA2 at slow_hot fell from 62.0 to 57.0 dB with the current. No row holds it. The
  model takes the second integrator's error against its step from its own step fixture.
* ``startup`` reads 16.4 mV for OTA2's common mode at slow_hot against 13.3 mV before, inside the
  row's 20 mV.

Common-mode lock in the reset cycles
------------------------------------

* The whole-core decks should give the first conversion only the reset cycles in which both output
  common modes come within 5 mV of VCM after the 20 ns ramp. The decks print that count as
  ``cm_lock_cycles``, read as ``settle`` reads it, in the middle of every phase up to the first
  loop cycle, with ``cm_locked`` = 0 when the window ends outside.
* ``make lock`` runs the same deck with reset cycles alone for 10.8 cycles at every corner and
  prints each common mode in both phases of every cycle. Neither settles within 5 mV of VCM, except
  OTA1 at slow_hot. Both CMFB loops leave a static error that moves with the phase, and OTA2's
  stays 5.2 to 13.4 mV high in phase 1 at every corner:

  ==========  ===================  ===================  ==============  =================
  Corner      cm1 in phase 1, 2    cm2 in phase 1, 2    cm_lock_cycles  cm_settle_cycles
  ==========  ===================  ===================  ==============  =================
  tt          -8.19, -8.06 mV      +11.24, -8.28 mV     not locked      5.35
  slow_hot    +3.09, +2.82 mV      +13.39, -2.63 mV     not locked      5.35
  slow_cold   -5.82, -6.78 mV      +5.23, -8.79 mV      not locked      4.85
  fast_cold   -9.21, -10.27 mV     +12.78, -8.45 mV     not locked      4.35
  ==========  ===================  ===================  ==============  =================

  The common modes are those of cycle 10. ``cm_settle_cycles`` counts the cycles after the ramp
  until both common modes stay within 5 mV of their cycle-10 values in the same phase. OTA1 alone
  locks to VCM at slow_hot after 6.35 cycles.
* So the count that the plan asks for does not exist on this circuit, and we set the reset cycles
  from ``cm_settle_cycles``. At worst (tt and slow_hot) both common modes have settled 5.35 cycles
  after the ramp, 5.75 cycles into the run. Six reset cycles put the first loop cycle at 7.0 cycles,
  a cycle and a quarter later. Five, as before, left a quarter of a cycle at tt and slow_hot.
* In the tail the common modes still move by 0.1 to 0.2 mV a cycle, so a reference taken at cycle
  10 lies within about 0.5 mV of the final value.
* One earlier run of the probe at tt, with 14 reset cycles, stopped with "timestep too small" at
  553 ns, 3 ns after the rising CLK edge of cycle 11. In those reset cycles x2 sat within 6 uV of
  zero and comparator 4 flipped every cycle, on the nominal circuit with no mismatch to tip it, which
  is the likely cause. The probe now stops after 10.8 cycles. Not mended: a converter held in reset
  clocks its comparators on an input of zero.
* Not mended: the static common-mode errors above 5 mV (entries "Second integrator common mode
  moves with the phase" and "First integrator common mode from the drawn CMFB wiring").

Memory between conversions
--------------------------

* The power manager reads rails back to back, so every conversion starts from what the reset left
  of the one before. ``make memory`` converts +0.4908, +0.0095, -0.4908, +0.0095 and +0.0095 V back
  to back after one power-up, at slow_cold and tt in both modes, with the first integrator's 4/8 um
  reset switch as it stands. It prints every code, how far +0.0095 V after +0.4908 V
  (``after_high_lsb``) and after -0.4908 V (``after_low_lsb``) lies from +0.0095 V after itself, in
  LSB at 10 bits for P = 16 and at 12 bits for P = 32, and x1 at the start of each conversion as a
  share of x1 at the final decision of the one before (``x1_left2_pct`` to ``x1_left5_pct``).

  ===========  ================================  ==============  =============  ==============================
  Run          Codes in order                    after_high_lsb  after_low_lsb  x1 left, conversions 2 to 5
  ===========  ================================  ==============  =============  ==============================
  P = 16, ss   27075, 1208, -27093, -226, 512    +10.875         -11.531        7.57, 7.20, 7.90, 10.13 %
  P = 16, tt   26822, 523, -26822, 512, 512      +0.172          0.000          0.28, 0.75, 0.27, 0.44 %
  P = 32, ss   27200, 874, -27213, 162, 517      +22.312         -22.188        7.81, 9.56, 8.13, 10.26 %
  P = 32, tt   26868, 523, -26876, 504, 517      +0.375          -0.812         0.28, 0.91, 0.28, 0.50 %
  ===========  ================================  ==============  =============  ==============================

  "ss" is slow_cold. DATA equalled the filter's code in every conversion, and the common modes at
  the final decisions stayed within 12.0 mV (OTA1, slow_cold) and 4.8 mV (OTA2).
* Design review R14 allows at most 0.1 % of x1 after the reset, so that a full-scale x1 moves a
  P = 32 code by less than 0.2 LSB at 12 bits. Every run misses it. At slow_cold the reset leaves
  7.6 to 7.8 % of an x1 of 480 to 510 mV and moves +0.0095 V by 11 LSB at P = 16 and 22 LSB at
  P = 32, up after +0.4908 V and down after -0.4908 V. At tt it leaves 0.28 % and moves the code by
  0.17 LSB at P = 16 and up to 0.81 LSB at P = 32.
* After +0.0095 V, whose x1 ends near 30 mV, the shares are larger: 7.2 to 10.3 % at slow_cold,
  where the reset switch stays near mid-rail, its weakest point, and 0.44 to 0.91 % at tt, where
  the 0.16 to 0.29 mV left is close to the level of x1 that the reset leaves after the power-up
  (-0.06 to +0.12 mV at tt).
* At P = 32 and tt, +0.0095 V after -0.4908 V (1.25 mV of x1 left) follows the decisions of
  +0.0095 V after itself for 22 cycles and then departs, and ends 13 codes lower.
* The waveforms show each input moving 1 ns into its conversion's reset cycle with the reset control
  high, P + 1 loop cycles in every conversion, and x1 falling in the reset phase from 510 mV to
  54 mV 24 ns after the falling edge of CLK at slow_cold, and from 452 to 2.4 mV at tt.
* These are the figures before any change of the reset switch. Not mended here.

Whole-core cost from the first cut to the present circuits
----------------------------------------------------------

* The notes above give about 11 CPU s a cycle on the first cut's circuits (commit 77629b4), about 34
  s after the start-up detector, the load replica and the drawing, and 11 to 18 s now (442fbc4). We
  timed one stretch of the whole core on both, and on copies that change one thing at a time.
* Every run is the body of ``benches/convert.sp`` at 442fbc4 with input 3 (+0.0095 V) at tt, cut to
  520 ns, which is the 20 ns ramp and ten cycles. It uses the header and cells that ``signoff sim``
  writes, gear at reltol 1e-4 to 70 ns and 1e-3 after, a 1 ns print step and one thread. Each change
  is made in a copy of the cells netlist. ngspice's counts are read at 70, 270 and 520 ns, and the
  figures a cycle below are over the nine cycles from 70 to 520 ns.
* The counts do not depend on the machine's load, and CPU seconds do. The same deck took 228, 173
  and 150 CPU s on one machine at three loads. In the first two tables CPU seconds are scaled from
  each process's CPU time at the load of its own run, so only the third table, whose rows ran side
  by side in pairs with the CPU time read at the stops, compares them.
* x1 and x2 at 473 ns, 2 ns before the last decision of the stretch, show that each copy does the
  same thing. The decisions before 425 ns are read while x2 sits at 0 V from the reset, which leaves
  comparator 4 balanced and its output arbitrary. The last two decisions are 3 and 4 in every run.

The extraction that the benches simulate, and the first cut, a cycle (points are accepted time
points):

============================================  =====  ======  ========  ==========  =====  ============
Netlist                                       MOS    Points  Rejected  Iterations  CPU s  x1, x2 (mV)
============================================  =====  ======  ========  ==========  =====  ============
Present circuits, merged extraction           1 010  218     64        1 201       18.3   56.78, 57.17
First cut                                     993    218     58        1 378       18.8   57.01, 57.02
Present, extraction without the finger merge  1 325  219     66        1 207       23.0   56.78, 57.17
Present, no coupling capacitors               1 010  222     64        1 592       22.3   56.90, 56.98
Present, coupling capacitors split to ground  1 010  218     60        1 201       18.3   56.94, 57.06
Present, no detector in either OTA            1 000  218     62        1 196       15.9   56.78, 57.17
Present, fixed loads from IBIAS, no replica   1 004  219     64        1 199       15.2   56.77, 57.16
Present, first cut's CMFB switches            1 010  219     65        1 203       16.6   56.79, 57.18
Present, first cut's clear switches           1 010  218     64        1 199       14.7   56.76, 57.10
Present, first cut's OTA2                     1 002  218     64        1 194       18.0   56.78, 57.17
First cut, present first-integrator netlists  993    218     58        1 530       14.1   60.20, 66.85
First cut, present OTA2                       1 001  215     57        1 272       11.7   57.01, 57.02
First cut, present OTA1 and OTA2              1 009  263     79        4 357       60.2   57.01, 57.02
Present, mismatch sample 1                    1 010  217     62        1 173       11.8   56.50, 56.19
============================================  =====  ======  ========  ==========  =====  ============

The first integrator's schematic (``--schematic``), and changes to it:

=====================================  =====  ======  ========  ==========  =====  ============
Netlist                                MOS    Points  Rejected  Iterations  CPU s  x1, x2 (mV)
=====================================  =====  ======  ========  ==========  =====  ============
Present, first integrator's schematic  1 009  332     105       7 605       107.1  56.93, 57.05
Mismatch sample 1                      1 009  222     62        2 091       20.4   55.91, 54.96
No detector in either OTA              999    224     62        2 111       29.1   56.93, 57.05
No detector in OTA2                    1 004  224     62        2 073       20.5   56.93, 57.05
No detector in OTA1                    1 004  334     103       7 578       82.5   56.93, 57.05
OTA1's detector without MDP and MDQ    1 007  331     102       7 559       72.9   56.93, 57.06
OTA1's detector without its sense      1 006  333     104       7 716       79.9   56.93, 57.06
OTA1's seven first-cut wire loads      1 009  225     62        2 148       26.2   56.93, 57.06
No detector, OTA1's wire loads         999    223     62        2 138       20.0   56.93, 57.05
30 fF on OTA1's OUTP and OUTN          1 009  225     62        2 166       23.5   56.93, 57.05
5 fF on VC and VQ                      1 009  327     102       7 431       80.5   56.93, 57.05
10 fF on O1P, O1N and TAIL             1 009  334     103       7 650       84.7   56.93, 57.05
5 fF on the detector's node K          1 009  336     104       7 730       91.7   56.93, 57.05
Replica of one tail unit               1 009  313     97        6 537       65.6   56.93, 57.05
First cut's first-integrator netlists  1 009  273     84        4 875       70.2   57.01, 56.99
30 fF on X1P and X1N in the core       1 009  222     61        1 958       21.1   56.93, 57.05
=====================================  =====  ======  ========  ==========  =====  ============

Pairs run side by side, with the CPU time read at the stops. The bench setting is gear at reltol
1e-4 to 70 ns and 1e-3 after:

====================================  =====  ======  ========  ==========  =====  ============
Netlist                               MOS    Points  Rejected  Iterations  CPU s  x1, x2 (mV)
====================================  =====  ======  ========  ==========  =====  ============
Present, bench setting                1 010  218     64        1 201       11.7   56.78, 57.17
First cut, the same                   993    218     58        1 378       12.2   57.01, 57.02
Present, trap at 1e-3 from the start  1 010  153     31        882         8.6    56.77, 57.15
First cut, the same                   993    154     32        917         9.3    57.01, 57.02
Present, bench setting                1 010  218     64        1 201       13.4   56.78, 57.17
ccd8e51, bench setting                1 010  219     64        1 195       13.5   56.54, 57.33
====================================  =====  ======  ========  ==========  =====  ============

* The "first-integrator netlists" rows swap the sampler, the DAC and ``netlist/wavstep_int1.spice``
  together, that is the unit capacitors, the clear switches and the wire loads. Their x1 and x2 move
  with the wire loads on the summing nodes and bottom plates, and those of the mismatch rows with
  the sample's offsets. A copy of the first cut with the present OTA1 alone had run 46 CPU minutes
  without reaching 70 ns, and we stopped it.
* On the extraction that the benches simulate, no change since the first cut raised the cost. The
  present circuits take 1 201 Newton iterations and 218 accepted points a cycle, the first cut 1 378
  and 218. Run side by side, they cost 11.7 and 12.2 CPU s a cycle. The detector, the replica, the
  CMFB and clear switches and the first cut's OTA2 each move the present count by less than 1 %.
* The project moved on to ccd8e51 while we measured (the first integrator resets through the
  sampler's switch, OTA2 runs at 1.5 times its bias). Its circuits take 1 195 iterations and 219
  points a cycle, 13.5 CPU s against 13.4 for 442fbc4 beside it.
* The extraction's coupling capacitors help Newton. Without them a cycle takes 1 592 iterations, and
  split to ground at both ends 1 201, as in the full extraction.
* The finger merge moves no count (1 207 iterations before it). It cut the MOS devices by a quarter,
  from 1 325 to 1 010, and the CPU time of a cycle by a fifth to a third in our runs.
* The first integrator's schematic takes 6.3 times the iterations and 1.5 times the points of its
  extraction, 17 iterations a point. The extra points all fall in phase 1 (PHI1 high, 5 to 25 ns
  after the rising edge of CLK), 143 a cycle against 23. The nodes that we saved (OTA1's stage-1 and
  output nodes, its summing nodes, VC, VQ and both detectors' K) move by less than 4 mV over the
  last 20 ns of that phase. Between 159 and 168 ns the run took 31 iterations a point, and ngspice's
  ``where`` named no node at five stops there.
* The trouble needs the nominal, perfectly matched netlist. On mismatch sample 1 (seed 1) the
  schematic takes 2 091 iterations a cycle and the extraction 1 173, in line with the earlier timing
  of the offset deck on that sample (17 560 against 11 326 iterations to 470 ns). On the nominal
  netlist it goes with OTA2's detector. Without it, or without both detectors, a cycle takes 2 073
  or 2 111 iterations. Without OTA1's detector, or any part of it, it takes 7 559 to 7 716. A 30 fF
  load on OTA1's outputs, in the OTA or at the core, also clears it (2 166 and 1 958), but the first
  cut's integrator netlist, which puts 400 fF on the same outputs together with its other passives,
  leaves 4 875. Loads on OTA1's other nodes, on K, and the replica of one tail unit change nothing.
  We did not split OTA2's detector into its parts. The remaining gap from about 2 100 to the
  extraction's 1 201 is the wiring capacitance that the schematic lacks.
* From 554ccec to 44e4da0, ``signoff/wavstep.toml`` gave the first integrator no layout key, so the
  whole-core decks simulated this schematic, without wire loads and with both detectors. The 34 s a
  cycle and the slow wire-load run recorded in "Whole-core cost after the start-up and layout
  changes" were read in that window. 44e4da0 moved the decks to the extraction, which returned the
  counts to the first cut's.
* The first cut's 9.9 to 11 s a cycle were read with trap at 1e-3 from the start. That setting gives
  882 and 917 iterations a cycle on the present circuits and the first cut, and 1 494 and 1 486 in
  the first 70 ns. The benches' setting takes 15 106 iterations over the ten cycles where trap takes
  9 428, 1.6 times as many. At the first cut's 10 ms an iteration that is 15 and 9.4 s a cycle. The
  rest of the spread between 11 and 18 s is the machine, as in the two CI runs of 251 and 419 CPU
  minutes on the same circuits.

Cause
~~~~~

* No change of the circuits raised the benches' cost. Counted in Newton iterations and time points,
  a whole-core cycle of the present extraction costs what a cycle of the first cut cost.
* The rise to 34 s a cycle came from simulating the first integrator's schematic in nominal runs, in
  which Newton takes many iterations in every phase 1 while OTA2 has its detector. The drop from 34
  s came when the decks took the extraction, and the finger merge took a fifth more off.
* What remains between the first cut's 11 s and today's 11 to 18 s is the solver setting, which
  stands on its recorded comparisons, and the machine.

Proposed mend
~~~~~~~~~~~~~

* Nothing in the benches' circuits needs mending for cost. We propose to record the whole-core cost
  as iterations and points a cycle at tt (1 201 and 218 on input 3), with CPU seconds only beside a
  figure from the same run, and to correct the note above, whose cost rise belongs to the schematic.
* Nominal whole-core runs on the first integrator's schematic (``--schematic``) cost six times the
  extraction. A 30 fF load on each of X1P and X1N in ``netlist/wavstep_core.spice``, for the route
  from the first integrator to the second, brought the schematic to 1 958 iterations with the same
  x1 and x2. The same two capacitors stopped the extracted run 70 ns in, when the solver was
  loosened, with a singular matrix at OTA1's node XP. So we do not propose that load, and no mend of
  the schematic path stands yet.
* Still open: why OTA2's detector slows Newton in phase 1 on the nominal schematic netlist and not
  on the extraction or a mismatch sample, and why a 30 fF load at the core stops the extracted run.

DAC bottom plates that do not reach VCM
---------------------------------------

* On the 20/40 um reset switch ``make memory`` at slow_cold still moved +0.0095 V by +1.03 LSB after
  +0.4908 V and by -0.38 LSB after -0.4908 V at P = 16 (+1.31 and -1.81 LSB at 12 bits at P = 32),
  with 0.013 % of x1 left after the reset. At tt it moved nothing. In the clean-clone CI run on
  commit ccd8e51 the same pair gave ``convert16`` at slow_cold its dc_error_lsb of 1.17 (code 599
  against 512), where the conversions from their own power-up had given 0.44.
* The input read from the decisions and the final x2, which quantization does not touch, reads
  10.31 mV after +0.4908 V, 8.84 mV after -0.4908 V and 9.42 mV after +0.0095 V. So the memory is
  analog, +0.89 and -0.57 mV at the input.
* The input that each loop cycle integrates, 2 (x1[n+1] - x1[n]) + v[n] from x1 in the middle of
  each phase 1, is 15.83, 4.00 and 8.71 mV in the first loop cycle of the three conversions and the
  same within 0.05 mV in every later cycle. The memory sits in the first loop cycle alone.
* A copy of the P = 16 deck at slow_cold that saved the first integrator's inner nodes (run by hand
  in a folder outside the project, two conversions) shows the cause. In the reset cycle's phase 2
  the DAC bottom plates follow the previous conversion's last decision, here mostly to VREFP on the
  P side and VREFN on the N side. In the next phase 1 they return to VCM through the 1/2 um
  transmission gates of the DAC (XMCNP, XMCPP), about 12 kOhm mid-rail at slow_cold, with a time
  constant of about 5 ns. When TOPCM opens, 24 ns later, unit 1 is still +2.4 mV (P) and -3.0 mV (N)
  from VCM, and that charge goes into x1 with the next DAC step. Every loop cycle carries the same
  error from the decision before it, so the DAC has intersymbol interference as well as memory.
* This breaks the plan's rule that every switch that works at mid-rail settles its capacitor to
  0.1 % within a phase at slow_cold: these settle to about 1 %.
* A copy of the same two-conversion deck, whose extracted first integrator had these 28 switches
  three times as wide (6/0.3 um PMOS and 3/0.3 um NMOS, junctions scaled with them, edited in the
  run's copy of the netlist only), read +0.0095 V after +0.4908 V as 9.445 mV and code 512, where
  the circuit reads 10.308 mV and code 578, and +0.0095 V after itself 9.417 mV. Its first loop
  cycle integrates 9.65 mV, against 15.83. The +0.4908 V conversion read 490.51 mV against 495.67,
  so the same slow return had also raised the gain for large inputs by 1 % at slow_cold.
* Fix: the 28 switches are 2/4 um (NMOS and PMOS at L = 0.3 um) in the DAC's schematic and in the
  drawing, twice as wide, which fits the row beside its 4 um PMOS. DRC and LVS pass. ``convert16``
  at slow_cold (``signoff sim`` on the circuits of commit 5f66557) read +0.0095 V after +0.4908 V as
  code 512, its error 0.16 LSB at most over the five inputs against 1.17 before. The second
  integrator's DAC units are 72 fF, so its 1/2 um switches give a time constant of about 0.85 ns at
  slow_cold and were left as they are.

One wide PMOS finger in the kit's model
---------------------------------------

The model's switch fixture first read the sampling network's input gate at 2.9 kOhm 0.15 V above
VCM at slow_cold, a time constant of 6.6 ns against the plan's 1.5 ns, and a sample 3.6 mV short of
its level at +0.15 V and 6.2 mV short at +0.2 V after a phase 1 from VCM.

* Cause: the schematic drew every 20/40 um switch of the first integrator as one finger. The kit's
  PMOS model reads one 40 um finger at L = 0.3 um at 9.6 kOhm there (ss, 1.08 V, 0 C, source
  0.69 V), against 0.49 kOhm for the same width in eight 5 um fingers, and one 10 um finger at
  2.0 kOhm. At tt the single finger reads 1.5 kOhm against 0.32 kOhm. The drawing has eight fingers
  (four for the NMOS), so the extracted block and every whole-core bench were right; only schematic
  runs of the first integrator saw the weak gate.
* Fix: the sampler's leaf and the reset and clear switches in netlist/wavstep_int1.spice take the
  drawing's fingers. LVS still matches. The fixture now reads at most 7.5 uV of sampling error at
  slow_cold, and a time constant of 1.27 to 2.36 ns over +-0.3 V with Cs as extracted at that
  corner (2.21 pF). The worst, 0.1 V above VCM, still misses the plan's 1.5 ns, and the sample
  settles within a phase all the same.

Flash fixture without its output loads
--------------------------------------

Dropping the DAC drivers' OR gates from the comparator outputs saved a fifth of the flash fixture
and moved thresholds 1 to 3 and 5 to 7 by less than 0.001 mV at slow_cold, but at tt comparator 4
gave the same decision at every step of its search and read -25.6 mV. The loads stay; the search
takes eight decisions instead of nine (0.4 mV brackets), which the loop's 21 mV of tolerance allows.

Model against the transistors at tt
-----------------------------------

The first model run beside ``convert16`` at tt read the input from the decisions and the final x2
within 0.58 mV of the transistors (+0.4908 V), against the project's 0.3 mV. Its per-cycle errors
came from a split of each step of the step fixture into a settling error, from a three-point
extrapolation before TOPSUM falls, and the step across the opening.

* Cause: the extrapolation read TOPSUM's feedthrough and the slow return of the reference pins and
  the common mode as settling, and the split left out whatever else the transistors do that the
  model's charge equations do not.
* Fix: the fixture's held output in the next phase 1 is compared with the model's own static step
  from the same start, input, decision and VREF, and the differences are fitted. Offline, on the
  same transistor record and the step fixture's tt run, the largest difference fell to 0.23 mV
  with the six terms of the next entry and to 0.29 mV with the four that the model keeps. What is
  left is a gain: the model reads +-0.4908 V 0.05 % larger than the transistors. Every error term
  of the fit follows the step, b1 u - a1 v, so it cannot tell an error in the input's share from one
  in the DAC's, and those are what set the gain.

Error terms from nine steps
---------------------------

With six fitted terms (settling in the step, its slew and the level, the opening's offset, slope and
curvature), the step fixture's nine steps at slow_cold left 0.19 mV of scatter in x1, and the
curvature terms took part of it. The model then read 70.9 dB of SFDR at P = 32, with 85.5 dB when
the first integrator's terms were removed. Four terms (settling in the step and its slew, the
opening's offset and slope) give 86.7 dB at slow_cold from the same fixture run. Nine steps do not
resolve the level terms, so the model keeps them at zero.

Cost of the model's fixtures
----------------------------

The plan allows 30 CPU-s of block simulations a model run. The fixtures took 83 CPU-s at slow_cold
on a quiet machine (step 66.5, flash 13.3, switch 2.3, OTA 0.7, capacitors 0.2) and 95 to 112 CPU-s
with eight other simulations running. The step fixture simulates the extracted first integrator
and the second for 12.5 cycles at about 2 ms a Newton iteration. Gear at reltol 1e-3 with a 2 ns
step cap took 17.8 CPU-s, but moved settling errors by up to 0.7 % of the step and openings by up to
0.3 mV against the tight run; reltol 3e-4 with a 0.1 ns cap agrees within 0.007 % and 4 uV.
