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
