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
  and longer crowds the stripes. The 0.3 um CMFB switches get their own poly contact below the
  finger, because the generator's contact crowds the stripe contacts at that width.
* The two halves of each differential net of OTA1 never share an edge of a track or a riser.
* OTA1 keeps the schematic's finger widths. The input pair is twenty two-finger cells in the order
  M1 M2 M2 M1, with a dummy cell on VSS at each end.

Kit workarounds
---------------

* Magic writes ``rppd`` without EXTBlock (111/0). ``layout/extblock.py`` adds it over the heads and
  body of each resistor, grown by 0.18 um, after Magic has written the GDS.
* Magic's extraction of an early version of this block hung in ``ext2spice``, writing an infinite
  coupling capacitance between OTA1's stage-one outputs and the output stage. That version had
  Metal2 spacing errors at the OTA's gates. The hang went with them.

Results
-------

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Command
   * - DRC
     - no violation in the kit's KLayout deck
     - ``signoff run signoff/wavstep_int1.toml --only drc,lvs``
   * - LVS
     - 191 devices and 48 ports match
     - same run
   * - Area
     - 164 755 um2, about 406 um by 406 um
     - same run
   * - Wiring capacitance
     - 4 707 fF in all, in ``build/extracted/wavstep_int1.spice``
     - ``signoff extract signoff/wavstep_int1.toml wavstep_int1``
   * - Planted layout fault
     - caught by LVS
     - ``signoff run signoff/wavstep_int1.toml --only faults``
   * - Settling, extracted
     - see the table below
     - ``signoff sim signoff/wavstep_int1.toml settle --corner CORNER``

The ``settle`` bench on the extracted block, with the second integrator, clock generator and bias
as schematics for its load:

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling to 0.1 % (limit 20 ns, budget 15 ns)
     - DAC step
   * - tt
     - 8.5 ns
     - -300.8 mV
   * - slow_hot
     - 18.5 ns
     - -299.1 mV
   * - slow_cold
     - **22.1 ns (missed)**
     - -311.0 mV
   * - fast_cold
     - 7.6 ns
     - -301.5 mV

The schematic missed slow_cold in the same way (22.2 ns, -322 mV). The miss stands in
``signoff/pending`` beside the schematic's row.

The extracted wiring adds about 550 fF to each output (OUTP to VSS 230 fF, to VDDA 68 fF, to
BOTP 55 fF, to OUTN 39 fF) and 360 fF to each summing node, of which 52 fF couple SUMP to SUMN.
The first cut drew every track across the whole block and put OUTP beside OUTN and O1P beside
O1N. It settled in 22.9 ns at tt with a -315.7 mV step. Trimming the tracks and separating the
differential halves brought that to 8.3 ns, and drawing OTA1 with the schematic's finger widths to
8.5 ns.

The same bench on the schematic of this configuration, which has lost its estimated wire loads,
gives 23.0 ns at tt with a -300.1 mV step, where the main configuration, with the estimated wire
loads, gave 14.9 ns. We have not yet found why the schematic without wire loads settles more slowly
than the extracted block.

The planted fault ``tests/faults/int1_dac_top_open.patch`` leaves out the top plate stub of the
centre column's P-side DAC unit.

Open items
----------

* ``signoff/wavstep.toml`` does not take the layout key of ``wavstep_int1`` yet, so the whole-core
  benches still simulate its schematic, now without estimated wire loads.
* OTA1 is drawn from the sizes of this commit. A resized OTA or a new CMFB needs the table at the
  top of the script and, for new devices, their lines in the OTA1 section.
* The Cs centroids lie 4.9 um off the array centre, three times the DAC's offset.
* SUMP and SUMN couple by 52 fF. Their TopMetal1 tracks share a channel between the two Ci rows at
  each end of the array.
* No density fill and no antenna check.
