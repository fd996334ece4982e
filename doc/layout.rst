Layout
======

The level shifter and the coupling network are drawn by short Magic Tcl
scripts in ``layout/``, one for each block. Each script places the kit's
device generators, paints its own wires and writes ``CELL.gds``.
``make layouts`` runs both in ``build/layout/``. The pictures below are made
from those files by ``make pictures`` (``layout/picture.py``, KLayout's
Python module). The comparator is not drawn yet.

Both blocks are extracted with capacitance only. The column configuration
(``signoff/column.toml``) names their layouts, so every bench of the column
and of the comparator simulates the extracted netlists in place of the
schematics. The column netlist carries no estimated wire load on ``inp``,
``inn``, ``shifted`` and ``shiftedb`` any more, since the extraction covers
those nets.

Level shifter
-------------

.. image:: layout_level_shifter.png

The cell is 7.2 um by 6.9 um. The left half (M3 over M1) is mirrored about
the cell's vertical centre line into the right half (M4 over M2). The two
pfets sit under the ``vdd18`` rail in one n-well, the nfets above the
``vss`` rail, and each device's guard ring is tied to its rail. The drains of
each side are joined in metal2, which also carries the ``out`` and ``outb``
pins. The cross-coupled gates cross at two heights, which is the one place
where the halves differ.

Coupling network
----------------

.. image:: layout_coupling.png

Each 1 pF capacitor is four 11 um by 11 um cap_mim_m3_1 units (1.0014 pF at
typical), placed in one row of eight as A B B A B A A B, so the two
centroids coincide at the middle of the row. We turn the B units through
180 degrees and wire them below the row, the A units above it. Both
top-plate buses run from the switches at the right end to as far past the
left end, so the whole array is point symmetric about its centre and each
capacitor meets the same neighbours and wires. The two clamp switches are
mirror images about the row's horizontal centre line, with their gates
facing each other on the ``clamp`` pin. The cell is 116.6 um by 20.0 um.

A first cut had all units the same way round. The centroids matched, but
the units' off-centre contacts gave the two sides different cross-coupling,
and the differential gains differed by 0.060 % (see the design failures
note).

Results
-------

Figures come from ``signoff run signoff/level_shifter.toml`` and
``signoff run signoff/coupling.toml`` on the extracted layouts, at the
specification's three corners.

=====================================  ==========  ========  ========  ========
Figure                                 Limit       tt        slow      fast
=====================================  ==========  ========  ========  ========
level shifter delay, worse edge        20 ns       1.61 ns   8.93 ns   0.87 ns
coupling gain difference (systematic)  0.1 %       0.0007 %  0.0007 %  0.0008 %
gain difference, sigma of 30 samples   reported    0.0008 %
column side into inn                   reported    0.45 %    0.40 %    0.50 %
=====================================  ==========  ========  ========  ========

Both layouts are clean in DRC and match their schematics in LVS. The level
shifter has 7.5 fF of extracted wiring and an area of 49.7 um2, the coupling
network 166 fF and 2332 um2, most of it the bottom plates' capacitance to the
substrate on ``col`` and ``ramp``. The gain difference is taken between the
differential gains, each side's gain into a 30 fF load less what it couples
into the other input. About 3.3 fF between the top plates couples ``inp``
and ``inn``, which lowers both differential gains alike.

Checks
------

- Each block has a configuration of kind analog with one row on that block
  alone (``shifter_delay``, ``coupling_match``).
- The coupling configuration holds a planted layout fault: the clamp
  switches wired from the wrong side, so that ``vrst`` reaches the top-plate
  buses. LVS catches it (``inp``, ``inn`` and ``vrst`` shorted).
