Layout
======

The level shifter, the coupling network and the comparator are drawn by
short Magic Tcl scripts in ``layout/``, one for each block. Each script
places the kit's device generators or standard cells, paints its own wires
and writes ``CELL.gds``. ``make layouts`` runs them in ``build/layout/``.

Every block is extracted with capacitance only. The column configuration
(``signoff/column.toml``) names the three layouts, so every bench of the
column and of the comparator simulates the extracted netlists in place of
the schematics. The column netlist carries no estimated wire load on
``inp``, ``inn``, ``shifted`` and ``shiftedb`` any more, since the
extraction covers those nets. The comparator is compared in LVS with its
schematic netlist less the estimated wire and drain loads
(``build/netlist/comparator_drawn.spice``, made by ``make netlists``),
because those are ideal capacitors that the extraction replaces.

The pictures are made from the GDS files by ``make pictures``, which runs
``python3 layout/picture.py build/layout/CELL.gds doc/layout_CELL.png``
(KLayout's Python module) for each block.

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

Comparator
----------

.. image:: layout_comparator.png

The comparator is four rows of sky130_fd_sc_hd cells, 64.7 um by 25.7 um
with the 4 um by 4 um MIM capacitor of the late clock above them. Rows 1 and
3 are flipped, so that rows 0 and 1 share one n-well and rows 2 and 3
another. Every row is two halves mirrored about the vertical centre line,
with a column of tap cells at the centre and at each end. The gates that
read ``x`` and ``y`` (B1, B2, D1a, D1b, D2, D3) sit in two pockets beyond
the ends of rows 1 and 2. The unit counts, the readers' n-well and the
capacitor's side are variables at the top of ``layout/comparator.tcl``
(6 input units and 16 feedback units a side, ``vdd``, 4 um, as in the
schematic), and the rows are laid out from them.

============  ==========================================================
Row           Cells, from the centre outwards in each half
============  ==========================================================
0             input units of I1 and I2, a dummy unit
1             feedback units of I3 and I4, a dummy unit; pocket: D2 or
              D3, B1 or B2
2             feedback units of I4 and I3, a dummy unit; pocket: D1a or
              D1b
3             clock gate, stop latch, done detector D4 and D5, latch
              buffers B3 and B4, output latch, late clock
============  ==========================================================

Matching:

- The input units are placed in the order A B B A A B from the centre,
  where A is I2 and B is I1, and the other half is the mirror image. Both
  centroids lie on the centre line.
- The feedback units follow the same order, starting with I3 in row 1 and
  with I4 in row 2, so that the two rows form a checkerboard.
- Each unit row ends in a dummy NAND2 (inputs on ``vdd``, output open), so
  that the outermost units see a gate of the same kind beside them. The
  dummies are in the schematic too (DI_0, DI_1, DF_0 to DF_3).
- In each row the metal3 tracks of ``x`` and ``y`` cover the same stretch,
  symmetric about the centre, and their metal4 risers between rows sit at
  0.4 um either side of the centre line, so both nodes have the same wire
  length and the same neighbours. Rows 0 and 1 put ``x`` on track t1 and
  ``y`` on t2, row 2 the other way round, so that each node lies once
  beside ``same`` on t3, whose tracks in rows 1 and 2 also cover the same
  stretch.

======  ==============================  =====  =====  ======
Row     t0                              t1     t2     t3
======  ==============================  =====  =====  ======
0       inp                             x      y      inn
1       ck_late, xb, yb, xhighb, yhighb x      y      same
2       ck_late                         y      x      same
======  ==============================  =====  =====  ======

``ck`` runs on a metal1 line under the pins of row 0. Row 3 takes its nets
up to a channel of metal3 tracks above it, which also carries the ports
``clock``, ``enable``, ``q`` and ``qb`` to the block's edges. ``same``
passes between rows 1 and 2 on a metal4 riser in the gap before each
pocket.

Wells:

- Rows 1 and 2 sit in one deep n-well. Their p-well is isolated, closed
  above and below by the shared n-wells and at the ends by an n-well ring,
  and tapped to ``vnb`` at the centre and both ends of each row. Every
  n-well of the four rows is tapped to ``vpb``.
- The readers' NMOS share the isolated p-well's net ``vnb``, and their
  PMOS an n-well on ``vdd``. A deep n-well is one node with the n-wells over
  it, so each pocket has a deep n-well of its own, 6.4 um from the rows'
  one (dnwell.3 asks 6.3 um), with an n-well ring. Its n-taps join the
  ``vdd`` rails in local interconnect and its p-taps go to the ``vnb`` bus.
  The rails of rows 1 and 2 run out to the pockets.
- The ``vpb`` and ``vnb`` strips of the tap columns meet on two metal3
  buses below row 0, which carry the ports.

LVS takes the isolated p-well as a net of its own (``vnb``), and fails when
the deep n-well stops short of row 2 (the planted fault under Checks), so
no item of the wells needed a tool row.

Extracted, ``x`` carries 64.5 fF and ``y`` 64.3 fF of wiring, 22.0 fF of it
between the two, and ``same`` couples 7.0 fF into each. The tracks that
reach the pockets make most of the difference from the drawing with the
readers in the rows (51.7 fF on ``x``, 14.4 fF between the nodes).

With ``reader_nwell`` set to ``vpb``, the readers sit in the rows beyond the
dummies (the drawing before the schematic moved their n-well), and the
block is 1198 um2. With 24 feedback units a side (the schematic made with
``--feedback-units 24``) the script draws a block that is also clean in DRC
and matched in LVS, with the readers' n-well on either net (1879 um2 on
``vdd``, 1321 um2 on ``vpb``). Those runs were made with the script alone in ``build/``
and are not part of a configuration.

Results
-------

Figures come from ``signoff run signoff/level_shifter.toml``,
``signoff run signoff/coupling.toml`` and ``signoff run
signoff/comparator.toml`` on the extracted layouts, at the specification's
three corners.

=====================================  ==========  ========  ========  ========
Figure                                 Limit       tt        slow      fast
=====================================  ==========  ========  ========  ========
level shifter delay, worse edge        20 ns       1.61 ns   8.93 ns   0.87 ns
coupling gain difference (systematic)  0.1 %       0.0007 %  0.0007 %  0.0008 %
gain difference, sigma of 30 samples   reported    0.0008 %
column side into inn                   reported    0.45 %    0.40 %    0.50 %
comparator resolution, 0.75 vdd        160 ns      23.6 ns   99.9 ns   9.4 ns
=====================================  ==========  ========  ========  ========

All three layouts are clean in DRC and match their schematics in LVS. The
level shifter has 7.5 fF of extracted wiring and an area of 49.7 um2, the
coupling network 166 fF and 2332 um2, most of it the bottom plates'
capacitance to the substrate on ``col`` and ``ramp``. The gain difference
is taken between the differential gains, each side's gain into a 30 fF load
less what it couples into the other input. About 3.3 fF between the top
plates couples ``inp`` and ``inn``, which lowers both differential gains
alike.

The comparator's area is 1666 um2. Its resolution bench holds the coupling
network and the level shifter extracted as well, and the bias block, which
is not drawn, as a schematic, so signoff holds the row to the schematic and
it stays in signoff/pending although every figure is met. The schematic
estimates 3 fF of wire on ``x`` and on ``y`` (16.2 fF with the drains),
where the extraction finds about 64 fF, 22 fF of it between the two nodes.
Most of the coupling between them lies in the feedback units themselves,
whose pins on ``x`` and ``y`` are 0.46 um apart: tracks that kept ``x`` and
``y`` apart in rows 1 and 2 (tried on the drawing with the readers in the
rows, and not kept) lowered it only from 14.4 fF to 12.0 fF and raised each
node's coupling to ``ck_late`` by 2.4 fF.

With the comparator extracted (590 wiring capacitors), the column bench did
not finish within its 30 minutes at tt on a loaded machine (``signoff sim
signoff/column.toml column --corner tt``). The column's rows are therefore
not measured on the extracted blocks, and those that the column bench
gives are listed in signoff/pending.

Checks
------

- Each block has a configuration of kind analog with one row on that block
  alone (``shifter_delay``, ``coupling_match``, ``comparator_resolution``).
- The coupling configuration holds a planted layout fault: the clamp
  switches wired from the wrong side, so that ``vrst`` reaches the top-plate
  buses. LVS catches it (``inp``, ``inn`` and ``vrst`` shorted).
- The comparator configuration holds a second one: the deep n-well drawn
  over row 1 alone, so that the p-well of row 2 is the substrate. LVS
  catches it (``vnb`` and ``vss`` shorted).
