naha-column datasheet
=====================

naha-column converts one column of 3T pixels to 8-bit codes for the image
sensor of a capsule or wearable medical camera. It is a single-slope
converter with digital correlated double sampling on SKY130. The signal
level is converted first by a 32-step reset ramp, the pixel is reset, and
the reset level is converted by a 288-step signal ramp. The code is the
signal count minus the reset count, clipped to 0 to 255. The comparator is
clocked and is built from sky130_fd_sc_hd NAND2 cells on a 1.0 V rail, with
its wells forward biased from replica junctions.

Blocks
------

=============  ======================================================  =========  ==========
Block          Content                                                 Supply     View
=============  ======================================================  =========  ==========
pixel3t        PMOS hard reset, NMOS source follower and select,       vdd33      schematic
               g5v0d10v5 devices
bias           column load (0.5 uA), ramp current, column floor,       vdd33,     schematic
               well biases vpb and vnb from replica junctions          vdd
ramp_gen       cascoded PMOS current into a 1 pF MIM capacitor,        vdd18      schematic
               NMOS reset
coupling       two 1 pF MIM capacitors in common-centroid units,       none       drawn
               clamp switches to vrst
comparator     NAND2 input and feedback gates, late feedback clock,    vdd        drawn
               set-reset latch, clock gate with stop latch
level_shifter  cross-coupled PMOS with NMOS inputs, 1.0 V to 1.8 V     vdd18      drawn
controller     sequencer, 5-bit and 9-bit counts, CDS and clip         vdd18      RTL, routed
=============  ======================================================  =========  ==========

Ports and supplies
------------------

The column subcircuit (``spice/column.spice``) has these ports. The
controller's ports are listed in the controller note.

==============  =========  ==================================================
Port            Direction  Function
==============  =========  ==================================================
pd              in/out     photodiode node (the diode is placed by the user)
col             out        column line, which must carry the pixel array's
                           capacitance (1 pF in every bench)
row_sel         in         row select, 3.3 V levels
row_rst_n       in         pixel reset, active low, 3.3 V levels
ibias           in         bias current, 0.5 uA into the bias block
vrst            in         clamp level of both comparator inputs, 0.1 V
clk             in         2.5 MHz clock, 1.8 V levels
clamp_in        in         clamp of the comparator inputs, from the controller
ramp_rst_in     in         ramp reset, from the controller
cmp_en_in       in         comparator enable, from the controller
decision        out        1 when the ramp is above the column, 1.8 V levels
vdd             supply     comparator, 1.0 V
vdd18           supply     ramp, level shifter, drivers and logic, 1.8 V
vdd33           supply     pixel, column load and bias, 3.3 V
vss             supply     ground
==============  =========  ==================================================

Conversion sequence
-------------------

One row takes 370 steps of 400 ns (148 us). Outputs of the controller
change on the rising clock edge.

============  =====  =========================================================
Phase         Steps  Action
============  =====  =========================================================
settle        8      column settles to the signal level, inputs clamped to vrst
pre-run       32     ramp rises about 32 mV into the clamped load
hold          2      clamp opens, then the ramp returns to 0 V
reset ramp    32     reset count (5 bits)
gap           8      pixel reset (2 steps), column settles to the reset level
signal ramp   288    signal count (9 bits), code = clip(signal - reset, 0, 255)
============  =====  =========================================================

The decision taken during a step is captured on the edge that ends it, so
the decision captured on each ramp's count-0 edge belongs to the step
before and is never counted. ``over`` is raised when the reset count sits at
either end of its range or the signal ramp has no crossing.

Operating conditions
--------------------

The sign-off corners are the specification's. The LSB is 2 mV at the
column line and the full scale 512 mV at typical. The LSB follows the MIM
corner, so the column bench prints it at every corner.

======  =======  ====  ======  ======  ======  ===========
Corner  Process  Temp  vdd     vdd18   vdd33   R and C
======  =======  ====  ======  ======  ======  ===========
tt      tt       27 C  1.0 V   1.8 V   3.3 V   typical
slow    ss       0 C   0.95 V  1.62 V  3.14 V  high
fast    ff       70 C  1.05 V  1.98 V  3.46 V  low
======  =======  ====  ======  ======  ======  ===========

The column line carries 1 pF of pixel array, to which the ramp capacitor is
matched, so that the comparator's kickback meets equal impedances behind the
two coupling capacitors. Every figure below is taken with that load. In a
review run at typical, with the drawn blocks extracted and only the
subcircuit's wire load on the column line, the column side floated behind
the follower while the comparator regenerated, and the conversion failed
its code-error row.

Results
-------

The ramp_bow row comes from the ramp bench, which puts a 31 fF MIM
capacitor in place of the comparator's input behind the coupling capacitor.
The model note gives the bow in the column's own load.

.. include:: datasheet_results.rst

Curves
------

The plots are drawn by ``python3 -m naha_column.datasheet`` from the same
run's tables (``spec/values.csv`` and the run folders). Each plot's caption
names the run.

.. include:: datasheet_curves.rst

Layouts
-------

The comparator, the level shifter and the coupling network are drawn in
Magic Tcl and extracted with capacitance for every column and comparator
bench. The pictures are drawn by ``make pictures``.

.. image:: layout_comparator.png

.. image:: layout_level_shifter.png

.. image:: layout_coupling.png
