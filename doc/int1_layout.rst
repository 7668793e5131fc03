First integrator layout
=======================

The first integrator ``wavstep_int1`` is drawn by ``layout/wavstep_int1.tcl``, which Magic runs in
batch with the kit's rc file. Every device comes from the kit's generators (``sg13_lv_nmos``,
``sg13_lv_pmos``, ``cap_cmim``, ``rppd``). The script places and wires them by hand, with loops
where the structure repeats. ``make layout`` writes ``build/layout/wavstep_int1.gds``, and
``make picture`` writes ``doc/wavstep_int1_layout.png`` from it.

.. image:: wavstep_int1_layout.png
   :width: 600

Floorplan
---------

From the bottom up, the block has three parts.

* Switch rows. An NMOS row and a PMOS row, each with a channel of gate tracks below it and a channel
  of drain and source tracks above it. The switches of DAC unit k sit under the array column that
  holds unit k. The sampling, top plate, reset and clear switches of the P side sit at the left end
  and their N-side copies at the right end, mirrored about the centre line.
* Capacitor array. 56 units of 13.76 um (286 fF) in 7 columns and 8 rows, with a ring of 34
  dummies whose plates are both on VSS.
* OTA1. An NMOS row and a PMOS row built like the switch rows, with the compensation and CMFB
  capacitors above them.

OTA1's load replica (XMNR, XMR1, XMPD) and its low-output detector (XMKP, XMKA, XMKB, XMDP,
XMDQ) sit at the left end of the OTA rows, in the corner of the bias devices, about 80 um from the
input pair's nearest cell. Their nets K, VBP and RT stay in that corner, except for VBP's gate
track to the fixed loads XM3A and XM4A in the PMOS row. The detector's gates take OUTP and OUTN
from the output risers beside them, each on its own gate track beside its own Z node. The drains of XMDP
and XMDQ lengthen the XP and XN tracks to that corner.

Capacitor array
---------------

The rows hold, from the bottom, Ci, Ci, Cs, DAC, DAC, Cs, Ci, Ci. Each column holds one DAC unit,
one Cs unit and two Ci units of each side, so every group of a side has its centroid on the centre
column. Within a row the sides alternate from column to column. A DAC unit's P and N halves share a
column, and the thermometer order fills the columns from the centre outwards (columns 1 to 7 hold
units 6, 4, 2, 1, 3, 5, 7).

.. list-table::
   :header-rows: 1

   * - Row
     - Units
     - Side in the centre column
   * - 1, 8
     - Ci
     - P
   * - 2, 7
     - Ci
     - N
   * - 3
     - Cs
     - P
   * - 4
     - DAC
     - P
   * - 5
     - DAC
     - N
   * - 6
     - Cs
     - N

Seven units cannot be shared evenly between two rows, so a side's DAC has its centroid 1/14 of a
row pitch (1.6 um) off the array centre and its Cs 3/14 (4.9 um), both towards the same side. The
Ci groups have theirs on the centre.

Top plates leave on TopMetal1 to a track beside their row, the P side above the row and the N side
below it. The P tracks run out to the left and the N tracks to the right, where TopMetal2 spines
(SUM, Cs top, DAC top) take them down to the switch rows. The summing nodes also run on TopMetal2
below the OTA to the input pair at the centre. Bottom plates leave on Metal5 to Metal4 risers in
the channel beside each column. A channel carries OUTP, BOTP, BPk, BNk, BOTN and OUTN in that order,
so that the two outputs never run side by side.

Wiring scheme
-------------

* Every device terminal is strapped on Metal2 to a horizontal Metal3 track of its net, drains and
  sources upwards and gates downwards. A track is drawn only between its first and last via.
* Metal4 risers join the tracks of one net in different channels.
* Gates leave through Metal1, because the generator's own gate bar on Metal2 for fingers of 0.5 um
  and longer crowds the stripes.
* The two halves of each differential net of OTA1 never share an edge of a track or a riser.
* OTA1's CMFB sense nets run as one mirrored group, OUTP RAP RBP VC RBN RAN OUTN, in each of the
  four OTA track rows and among the risers. The eight CMFB switches of a row are placed mirrored
  (S2A S1A S1B S2B S2D S1D S1C S2C), and the four CMFB capacitors are mirrored about x = 178.48,
  between the OUTN riser of one array column and the OUTP riser of the next, each of their risers
  at least 1 um from those. VC and the refresh plates then see OUTP and OUTN alike (1.7 fF apart
  in the extraction). Interleaved, they differed by 37 fF, which the CMFB read as common mode
  (doc/failures.rst).
* VBN, VBP and VC, slow nodes at high impedance, have only quiet neighbours (VSS, VDDA, VCM, K,
  IBIAS or each other). VSS shield tracks, strapped to the VSS riser at the left edge, separate
  them from clocks, outputs and the stage-one outputs, and give O1P and O1N alike neighbours.
* OTA1 keeps the schematic's finger widths. The input pair is twenty two-finger cells in the order
  M1 M2 M2 M1, with a dummy cell on VSS at each end. The CMFB tail XMCT (17.5 um in four fingers)
  has fingers of 4.375 um.

Kit workarounds
---------------

* Magic writes ``rppd`` without EXTBlock (111/0). ``layout/extblock.py`` adds it over the heads and
  body of each resistor, grown by 0.18 um, after Magic has written the GDS.
* Magic's extraction of an early version of this block hung in ``ext2spice``, writing an infinite
  coupling capacitance between OTA1's stage-one outputs and the output stage. That version had
  Metal2 spacing errors at the OTA's gates. The hang went with them.

Results
-------

The figures below are for the block with the schematic changes of OTA1 (load replica, low-output
detector, 1/1 um CMFB switches at L = 0.3 um, 17.5 um CMFB tail), the 4/8 um clear switches and
the symmetric CMFB wiring.

They were read before the reset switches grew from 4/8 um to the sampler's 20/40 um, which the
drawing places in the sampler's row at the same pitch. The present drawing has the same 199
devices, 48 ports and area, passes DRC and LVS in the clean-clone CI run on commit ccd8e51, and its
settling figures are in the README's Results.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Command
   * - DRC
     - no violation in the kit's KLayout deck
     - ``signoff run signoff/wavstep_int1.toml --only drc,lvs``
   * - LVS
     - 199 devices and 48 ports match
     - same run
   * - Area
     - 173 241 um2, about 404 um by 429 um
     - same run
   * - Wiring capacitance
     - 5 161 fF in all, in ``build/extracted/wavstep_int1.spice``
     - ``signoff extract signoff/wavstep_int1.toml wavstep_int1``
   * - Planted layout fault
     - caught by LVS (91 nets in the layout, 90 in the schematic)
     - ``signoff run signoff/wavstep_int1.toml --only faults``
   * - Settling, extracted
     - see the table below
     - ``signoff sim signoff/wavstep.toml settle --corner CORNER``

The ``settle`` bench on the extracted block, with the second integrator, clock generator and bias
as schematics for its load. The common-mode figures are those the bench prints: each integrator's
output common-mode error at the end of the step, and the cycles after the ramp until both stay
within 5 mV of VCM (6.36 is the last reading before the step, so it means never).

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling to 0.1 % (limit 20 ns, budget 15 ns)
     - DAC step
     - cm1 error
     - cm2 error
     - cm lock cycles
   * - tt
     - 7.7 ns
     - -300.2 mV
     - -9.1 mV
     - -3.3 mV
     - 6.36
   * - slow_hot
     - 17.3 ns
     - -299.0 mV
     - 4.2 mV
     - 2.1 mV
     - 6.36
   * - slow_cold
     - 19.1 ns
     - -295.7 mV
     - -1.5 mV
     - -5.1 mV
     - 4.86
   * - fast_cold
     - 13.5 ns
     - -300.2 mV
     - -10.6 mV
     - -3.5 mV
     - 6.36

With the interleaved CMFB wiring the same bench gave 10.3 ns and -28.6 mV at tt, 18.6 ns and
-17.1 mV at slow_cold, 10.2 ns and -30.4 mV at fast_cold, and 15.5 ns and -9.8 mV at slow_hot.
Every corner meets the 20 ns row. slow_hot and slow_cold miss the plan's 15 ns budget, and
slow_hot, slow_cold and fast_cold settle more slowly than with the interleaved wiring. At fast_cold the settling
figure comes from a 0.4 mV differential drift that follows the common mode's recovery after the
step (doc/failures.rst). The same bench on the schematic (``--schematic``), without wire loads,
gives 23.0 ns at tt with a -300.1 mV step and a cm1 error of -15.8 mV.

The extracted wiring adds 649 fF to OUTP and 678 fF to OUTN (OUTP to VSS 298 fF, to VDDA 67 fF,
to BOTP 55 fF, to RAP 45 fF, to OUTN 33 fF) and 350 fF to SUMP and 353 fF to SUMN, of which 52 fF
couple SUMP to SUMN. The 45 fF to RAP and RAN load the outputs only in phase 1, when the refresh
plates sit on VCM. Magic reports no coupling between K or VBP and either summing node. K carries
43 fF and VBP 69 fF in all. With the interleaved CMFB wiring the outputs carried 592 and 624 fF.

Earlier figures of the first drawing, before these schematic changes: 191 devices, 164 755 um2,
4 707 fF, and settling of 8.5 ns (tt), 18.5 ns (slow_hot), 22.1 ns (slow_cold) and 7.6 ns
(fast_cold). The first cut of that drawing drew every track across the whole block and put OUTP
beside OUTN and O1P beside O1N. It settled in 22.9 ns at tt with a -315.7 mV step. Trimming the
tracks and separating the differential halves brought that to 8.3 ns, and drawing OTA1 with the
schematic's finger widths to 8.5 ns.

The planted fault ``tests/faults/int1_dac_top_open.patch`` leaves out the top plate stub of the
centre column's P-side DAC unit.

Open items
----------

* ``signoff/wavstep.toml`` does not take the layout key of ``wavstep_int1`` yet, so the whole-core
  benches still simulate its schematic, now without estimated wire loads.
* OTA1 is drawn from the sizes of this commit. A resized OTA or a new CMFB needs the table at the
  top of the script and, for new devices, their lines in the OTA1 section.
* OTA1's output common mode still misses the plan's 5 mV in ``settle`` (-9.1 mV at tt, -10.6 mV
  at fast_cold) and does not stay within 5 mV before the step at tt and fast_cold. The static part
  and what is left open are in doc/failures.rst.
* OUTN carries 29 fF more wiring than OUTP, mostly to VSS (314 fF against 298 fF).
* The row ``wavstep_int1:spec:settling`` in ``signoff/pending`` still records the slow_cold miss of
  the first drawing. It goes once the full signoff run confirms the new figures.
* The Cs centroids lie 4.9 um off the array centre, three times the DAC's offset.
* SUMP and SUMN couple by 52 fF. Their TopMetal1 tracks share a channel between the two Ci rows at
  each end of the array.
* No density fill and no antenna check.
* Not run on this drawing: the full ``signoff run signoff/wavstep_int1.toml`` (lock, pex and spec
  checks together), and the ``settle`` bench on the schematic at corners other than tt.
