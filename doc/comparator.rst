Comparator
==========

The comparator is built only from sky130_fd_sc_hd NAND2 cells at transistor
level, on the 1.0 V rail. It follows the topology of *Rail to Rail ICMR and
High Performance ULV Standard-Cell-Based Comparator for Biomedical and IoT
Applications* (Section III): input gates I1 and I2 pre-amplify the input while
the internal clock ``ck`` is high, feedback gates I3 and I4 drive the same
nodes x and y for current-mode positive feedback, and a NAND2 set-reset latch
holds the decision. The schematic is typed out by ``xschem/comparator.py``,
which holds the unit counts, the wells of each group and the delay capacitor.

Ports
-----

========  =========  ====================================================
Port      Direction  Function
========  =========  ====================================================
inp       in         column side, through its coupling capacitor
inn       in         ramp side, through its coupling capacitor
clock     in         bench clock from a kit buffer at 1.8 V
enable    in         cmp_en from a kit buffer at 1.8 V
q         out        1 when inp is above inn
qb        out        complement of q
vpb       inout      n-well bias, about vdd - 0.42 V at typical
vnb       inout      bias of the feedback gates' isolated p-well, about
                     0.28 V at typical
vdd       inout      1.0 V comparator rail
vss       inout      ground
========  =========  ====================================================

Operation
---------

The comparator evaluates while the bench clock is low. ``ck`` is
enable AND NOT clock AND run, so with ``enable`` low every gate output stays
high and no current flows. The feedback gates are clocked by ``ck_late``,
which is ``ck`` AND ``ck`` delayed by one NAND2 stage loaded by the MIM
capacitor C0. It rises after ``ck`` and falls with it, so the feedback is off
while the ck edge's kick on x and y drains away, and no current is left
flowing after the stop. A deck of the comparator alone with ideal well
biases gave a delay of 3.8, 11.0 and 1.7 ns at tt, slow and fast with the
4 um C0, and 8.4, 24.3 and 3.5 ns with 8 um. The delay follows the process,
as does the time the kick takes to drain (the design review's case H2).

Once ``ck_late`` rises the feedback gates pull x and y down together until
their PMOS turn on, and the input gates tip the balance. The feedback then
drives one node to ground and holds the other high. The done detector is
NAND2 logic for "x and y differ". It sets a stop latch, which takes ``run``
low and ends the evaluation, and so the class-A current of the input gates.
The stop latch is cleared only while the bench clock is high, so there is
exactly one evaluation a step. The controller samples the level-shifted
decision at the next rising clock edge.

Sizes and wells
---------------

=====================  ==============  ========  ========  ================================
Group                  Cells           p-well    n-well    Reason
=====================  ==============  ========  ========  ================================
input gates I1, I2     6 nand2_1 each  vss       vpb       input on A, clock on B
feedback gates I3, I4  16 nand2_1      vnb       vpb       hold the winning node against
                       each                                the input NMOS at cm = vdd
latch buffers B1, B2   2 nand2_1       vnb       vdd       threshold below the weak high
                                                           of the winning node
latch buffers B3, B4   2 nand2_1       vss       vpb
output latch I5, I6    2 nand2_1       vss       vpb
done detector          4 nand2_1 on    vnb       vdd       as B1 and B2
                       x and y, 2 more vss       vpb
stop latch             2 nand2_1       vss       vpb
clock gate             4 nand2_1,      vss       vpb       ck drives 44 gate inputs
                       1 nand2_4
late clock             4 nand2_1       vss       vpb       C0 of 4 um by 4 um; L4 small
                                                           so that ck_late rises slowly
dummy units            2 nand2_1       vss       vpb       ends of the unit rows in the
                       4 nand2_1       vnb       vpb       layout, inputs on vdd (one
                                                           input dummy on vss), outputs
                                                           open
=====================  ==============  ========  ========  ================================

The first cut's choices still stand: the input on A, the top of the NMOS
stack, so that the node between the two devices does not keep the last
decision; two inverting stages between x, y and the latch, so that the
latch's kick stays off x and y; six input units, because four gave too much
noise. The rest was set by the runs below.

Well biases
-----------

Both well biases come from replica junctions in the bias block (see the front
end note). ``vpb`` holds every n-well except that of the gates that read x
and y about 0.42 V forward of vdd, and ``vnb`` holds the feedback gates'
isolated p-well (a deep n-well on ``vpb``) about 0.28 V forward of ground at
typical. Both levels fall as the die warms. The isolated p-well must never be
forward of its deep n-well, so ``vpb - vnb`` is a printed row at every corner
and on the 0.9 V rail.

The schematic's cells carry no junction areas. Their well currents are
therefore far larger than in silicon (the design review's case H5), and the
wells rows overstate the current.

First cut, measured mechanisms
------------------------------

The first cut had every gate's p-well on vss, every n-well on a resistor bias
about 0.30 V below vdd, and the feedback gates on ``ck``. Runs on copies of
that schematic, with nominal devices and the resolution bench at a 0.1 ns step
ceiling, showed three mechanisms.

- Wrong sign at typical between 0.30 and 0.45 V common mode. The ck edge lifts
  x and y about 58 mV above vdd. While they are above vdd the input PMOS
  conduct backwards into vdd, the one with the lower input harder, and the
  feedback gates, switched on by the same edge, amplify that offset at about
  31 uA/V. Runs with the stop latch disabled and with ideal inputs ruled out
  the stop latch and kickback. Clocking I3 and I4 about 10.9 ns after I1 and
  I2 decided right at typical from 0 V to 1.0 V, worst 61 ns. This is why
  the feedback gates now run on ``ck_late``.
- No decision at slow in the middle of the range. With every n-well 0.45 V
  forward, the feedback p-wells 0.42 V forward, 16 feedback units and the
  late clock, slow gave 24, 69, 103, 141, 174, 183 and 41 ns at 0, 0.25,
  0.30, 0.35, 0.40, 0.5 and 0.75 of vdd, and no correct q at vdd. There x and
  y split the right way but the winning node stopped near 0.48 V, against
  the latch buffers' threshold of about 0.475 V.
- Junction areas. The kit's cell netlists have none, so the schematic's well
  current at slow and 0.4 V of forward bias was 1.5 uA against about 2 nA
  with areas estimated from the cell. A current forced into a well sets the
  wrong voltage in the schematic, which is why both biases are low-impedance
  sources set by a replica.

Resolution against common mode
-------------------------------

Resolution is the time from the evaluating clock edge at the comparator's
clock pin to both outputs being correct, at 2 mV overdrive through the
coupling network, loaded by the level shifter, worse of both signs. All
figures below are from ``signoff sim signoff/column.toml resolution`` on the
schematic with nominal devices, at a 0.1 ns step ceiling, for the sizes in
the table above unless a column says otherwise.

=========  =========  =========  =========  =================
cm         tt (ns)    slow (ns)  fast (ns)  slow, first cut
                                            of this design
=========  =========  =========  =========  =================
0 V        8.6        29.7       4.2        37.6
0.25 vdd   12.6       71.9       4.6        81.4
0.30 vdd   16.3
0.35 vdd   21.6       154.7      5.2        165.5
0.40 vdd   26.3
0.5 vdd    26.8       miss       5.9        miss
0.75 vdd   11.7       47.6       4.8        55.0
1.0 vdd    8.3        29.1       3.9        miss
=========  =========  =========  =========  =================

The last column is the same design with the readers of x and y on ``vpb``
and an 8 um C0. Blank cells were not run.

"miss" is a decision of the wrong sign or none within the 200 ns half
period, which the bench reads as 400 ns.

With the comparator, level shifter and coupling network extracted
(``signoff sim signoff/column.toml resolution --corner tt,slow,fast``, on the
layout that balances x and y), the grid gave:

=========  =========  =========  =========
cm         tt (ns)    slow (ns)  fast (ns)
=========  =========  =========  =========
0 V        17.6       66.4       8.2
0.25 vdd   25.5       miss       9.0
0.5 vdd    61.7       miss       12.0
0.75 vdd   23.2       98.5       9.3
1.0 vdd    16.6       59.7       7.7
=========  =========  =========  =========

The extracted x and y carry about 64 fF each against the schematic's
16 fF estimate, which slows every point. At typical and low common mode
the whole decision is taken while x and y fall together after ``ck_late``
rises, so x and y must match to about 0.1 % of their capacitance. The first
drawing had 0.23 fF more on x and missed the rising decision at 0.25 and
0.5 vdd; the layout now balances them to 0.01 fF (design failures note,
extracted comparator). At slow, 0.25 and 0.5 vdd, the comparator decides
the wrong way round: the wiring from ``ck_late`` to x and y (9.9 fF each)
lifts both above vdd on the late clock's edge, and the input PMOS then
conduct backwards, the first cut's mechanism above. Removing only those two
capacitors from the extracted netlist gives 147.9 ns at 0.25 vdd.

The late clock's driver L4 was then made a nand2_1 in place of a nand2_4.
Its slower edge lets the feedback gates' NMOS take up that charge as they
turn on, and the same bench gave 139.1 ns at slow and 0.25 vdd, 25.6 and
60.6 ns at typical and 9.5 and 12.3 ns at fast for 0.25 and 0.5 vdd
(``--at cm_frac=0.25,0.5``). 0.5 vdd at slow still misses.

The cm = vdd column at slow was mended at its cause. With the readers of x
and y on ``vpb``, the winning node stopped at 0.38 V (six input stacks fully
on against the feedback PMOS) and B2 read it as low, so q and qb were both
high. On a vdd n-well the readers' PMOS are weaker and their threshold falls
below that level, and q comes right at about 30 ns. With 16 feedback units
the winning node still stays near 0.4 V at slow, below the done detector's
threshold, so there the evaluation runs on to the end of the half period
with the input gates' current flowing. 24 units lift it to 0.75 V and stop
cleanly, but slow the middle of the range (below). At typical and
cm = vdd the winning node returns to vdd and ``run`` falls about 10 ns after
the clock edge (a run of the resolution deck with the inner nodes saved).

Resolution through the column's drives
--------------------------------------

Every figure above was taken with the bench's former drive, ideal sources
behind 20 kohm on both coupling capacitors. The bench now holds the column
netlist and drives the coupling network as a conversion does: the pixel's
follower into the 0.5 uA column load and a 1 pF array on the column side,
and ramp_gen, fed by the bias block, on the ramp side. ``ramp_rst`` falls
100 ns before the clamp opens, so through all four decisions the ramp side
is ramp_gen's current source on its 1 pF and restores no kick, while the
follower restores the column side (the design review's case G3).

The photodiode node floats after the pixel's reset, and a bench current into
it makes the steps and moves the column with the ramp. Before the timed run
the deck sets that current by passes with the comparator disabled. Each pass
reads the overdrive at every evaluating edge and window end and corrects the
charge, until every point is within 20 uV. At typical that takes ten passes.
The deck writes the overdrive wanted and reached to ``resolution_drive.txt``,
and ``naha_column.delay`` fails a window whose drive is missing, of the wrong
sign or more than 50 uV from 2 mV.

The first version of the deck (commit 68c1426) took the overdrive as the
change of col - ramp at the coupling network's inputs since the clamp
opened, where the former sources applied it. Its grid at tt and slow is
below, from ``signoff sim signoff/column.toml resolution --corner tt -j 2
--out build/resdrive`` and ``signoff sim signoff/column.toml resolution
--corner slow --at vdd=0.95 -j 2 --out build/resdrive_slow`` (the ``--at``
on the rail keeps the run to the resolution and resolution_low_cm points).
The comparator, coupling network and level shifter are extracted, the
pixel, bias block and ramp_gen are schematics, and devices are nominal. The
former figures are those of the CI run of commit 55dc3c0, on the same drawn
blocks. Fast was not run on the new deck.

=========  ========  ========  ========  ========  ========
cm         tt,       tt, new   slow,     slow,     fast,
           former    (ns)      former    new       former
           (ns)                (ns)      (ns)      (ns)
=========  ========  ========  ========  ========  ========
0 V        19.5      19.36     73.6      73.08     9.0
0.25 vdd   25.6      25.73     139.1     136.1     9.5
0.30 vdd   32.4      31.95     miss      miss      9.9
0.35 vdd   43.3      41.99     miss      miss      10.6
0.40 vdd   58.8      54.28     miss      miss      11.5
0.5 vdd    60.6      55.66     miss      miss      12.3
0.75 vdd   24.5      23.62     104.4     98.73     9.7
1.0 vdd    16.4      16.54     60.1      miss      7.6
=========  ========  ========  ========  ========  ========

The same tt run also gave 40.71, 61.39, 148.9, 56.34 and 33.79 ns at 0,
0.25, 0.5, 0.75 and 1.0 vdd on a 0.9 V rail, a corner at which the
resolution_0v9 row is not stated.

Every point moved by less than 6 ns except slow at cm = vdd, which went
from 60.1 ns to a miss. The saved waveforms of that run show the cause,
and it is the bench. The pixel's reset is released at 2 us, 1 us before the
clamp opens, and lifts the column by about 6 mV at slow. At cm = vdd the
clamp's NMOS has only about 0.67 V of gate drive (1.62 V on a 0.95 V
source, at 0 C), so it barely conducts, and inp - inn goes from 0 to
5.99 mV between 2.0 and 2.89 us and stays there. The comparator then saw
+8.6 mV at the rising edge and +5.2 mV at the edge that should have been
-2 mV, and q stayed high. At slow and 0.75 vdd the same lift decayed to
0.25 mV by the clamp's opening, and at tt and cm = vdd to 0.96 mV. With
fixed sources the inputs kept the operating point's levels, so the weak
clamp never showed.

The deck therefore takes the overdrive as inp - inn at the evaluating edge,
with the comparator idle. Where the clamp settles this is the change of
col - ramp less about 3 % that the comparator's input capacitance takes
(0.03 to 0.09 mV of the 2 mV in every run above where the clamp settled),
so the row keeps its meaning, and where it does not, the passes make up the
difference. The final deck was run at the points below (``signoff sim
signoff/column.toml resolution --corner slow --at vdd=0.95 --at
cm_frac=1.0 -j 1 --out build/resdrive_fix_slow``, the same with
``cm_frac=0.75`` into ``build/resdrive_fix_slow75``, and at tt with
``--at vdd=1.0 --at cm_frac=0.25`` into ``build/resdrive_fix_tt``).

=========  ======  =============  =============  =============
cm         Corner  Former (ns)    First version  Final (ns)
                                  (ns)
=========  ======  =============  =============  =============
0.25 vdd   tt      25.6           25.73          25.66
0.75 vdd   slow    104.4          98.73          98.01
1.0 vdd    slow    60.1           miss           59.74
=========  ======  =============  =============  =============

At slow and cm = vdd the comparator now sees the 2 mV it should, and the
figure is back at its former value. The other points of the grid, and fast,
were not rerun on the final deck.

The comparator configuration runs the same deck. It lists neither the pixel
nor ramp_gen as a cell, so there the deck's own includes of their
schematics are simulated. ``signoff sim signoff/comparator.toml resolution
--corner tt -j 1 --out build/resdrive_comparator`` gave 23.58 ns at 0.75 vdd
on the final deck, against 24.5 ns in the CI run of commit 55dc3c0.

In the timed run of the first version col - ramp at the evaluating edges
lay above the idle passes' value at every typical point, by 0.13 to
0.27 mV on the 1.0 V rail and 0.11 to 0.38 mV on 0.9 V. The shift is there
at the first evaluation already (0.13 to 0.24 mV at 1.0 V), before any
decision, so it comes from the comparator's enable and clock rather than
from the kick of an earlier decision. It adds to the rising decision's
overdrive and takes from the falling one's. Within a window the kick
itself lands on the column side. At typical and 0.25 vdd the decision
first pulls col down by about 1.8 mV, the follower then lifts it about
2 mV above its level at the edge, and it falls back over some 150 ns, which
fits a follower that pulls up with its own current and down only with the
0.5 uA load. The ramp is back on its slope within 0.07 mV 50 ns after the
edge. At the end of the rising window col - ramp stood 0.26 to 0.52 mV
above the idle value at 1.0 V and up to 1.34 mV above it at 0.5 vdd on
0.9 V, and by the next evaluating edge the excess was back to 0.18 to
0.26 mV at 1.0 V.

Slow corner, middle of the range
--------------------------------

At slow (ss, 0.95 V, 0 C) and 0.5 vdd the comparator still does not decide
within 200 ns. A run with the inner nodes saved (24 feedback units, 8 um
delay capacitor) shows the sequence: ``ck_late`` rises 22 ns after ``ck``;
until then the feedback PMOS hold x and y at vdd, so the input gates build
no difference; x and y then settle together to about 0.42 V over some 50 ns,
and their difference grows e-fold every 35 ns (15 mV to 83 mV in 60 ns).

A bench of the core alone with both clocks held high (six input and 24
feedback units a side, slow, inputs 2 mV apart at 0.475 V, wells from ideal
sources) gives the same 35 ns time constant. The half-circuit's DC gain at
the switching point is 28, so the loop does regenerate, but slowly: at
0.42 V every device of the feedback gates is deep in subthreshold at 0 C.
The time constant hardly moves with the loads (33.6 ns without the readers,
34.3 ns with three input units, 40 ns with 16 feedback units), and only
forward bias moves it: 23.6 ns with ``vnb`` at 0.45 V, 25 ns with ``vpb``
0.5 V below vdd, 17 ns with both, where the schematic's wells draw 27 uA.
Input p-wells on ``vnb`` gave 36.5 ns. The attempts are recorded in the
design failures note, and the row stays open with its best figure.

Offset
------

The offset bench drives the comparator through the column's own pixel
follower and column load on the ``inp`` side and through ramp_gen on the
``inn`` side, with the coupling network between them, as in a conversion.
Every trial starts from an operating point with the clamp closed, opens the
clamp, steps the photodiode node and evaluates once. At each of 0.2 V and
0.8 V common mode two bracket trials set the sign, a bisection brings the
input difference at the evaluating edge to within 0.1 mV, and a ladder of
eight trials at 2 to 16 steps about the trip point checks that the
decisions do not mix. The measurement rejects a band of mixed decisions
wider than three steps (0.3 mV), a bracket with no change of sign, the wrong
sign and an evaluation in which x and y do not split. A failed bracket at
0.2 V ends the run, because ``change_mv`` needs both common modes.

Time step
~~~~~~~~~

The inputs float while the comparator evaluates, so the figure is taken
against the step ceiling, at reltol 1e-4, on mismatch sample 1 at slow
(``signoff sim signoff/column.toml offset --corner slow --samples 2 --at
step_ceiling=2n,1n,0.5n,0.25n``):

=============  =================  =================  ===========
Step ceiling   trip at 0.2 V, mV  trip at 0.8 V, mV  change, mV
=============  =================  =================  ===========
2 ns           93.81              5.124              -88.69
1 ns           90.33              5.124              -85.21
0.5 ns         103.43             5.123              -98.30
0.25 ns        93.54              5.123              -88.42
=============  =================  =================  ===========

The trip at 0.8 V has stopped moving at 2 ns (within 0.001 mV). The 0.2 V
figure moves by 13 mV without a trend down to 0.25 ns. It is not a trip of
the input stage: at slow and 0.2 V the comparator does not decide on its
input (see below), and sample 2 decides the same way from -159 mV to
+140 mV at every ceiling. The bench runs at 1 ns.

Kickback
~~~~~~~~

Kick pairs run the same trial with and without the evaluation, at plus
and minus about 8 mV of input difference, and take the difference of
``inn - inp`` between the two. The peak is the kick while the comparator
regenerates. What is left at the next evaluating edge, 400 ns later, is the
part that reaches the next decision. Common modes are 0.1 V, where every
reset sample is taken with vrst at 0.1 V, and 0.35 V, the middle of the
0.1 V to 0.6 V span of the crossings (``signoff sim signoff/column.toml
offset --corner tt,slow --samples 0 --at kickback=1 --at cm_low=0.1 --at
cm_high=0.35``, nominal devices, 2 ns ceiling):

======  ======  =================  =================  ==================
Corner  cm, V   peak, mV           left, decided low  left, decided high
======  ======  =================  =================  ==================
tt      0.1     +3.19, -3.27       -0.177 mV          -0.168 mV
tt      0.35    +2.81, -3.10       -0.153 mV          -0.143 mV
slow    0.1     +2.59, -2.57       -0.148 mV          -0.142 mV
slow    0.35    +1.80, -2.89       -0.187 mV          -0.151 mV
======  ======  =================  =================  ==================

The part that depends on common mode, from 0.1 V to 0.35 V with both
decisions averaged, is +0.024 mV at tt and -0.024 mV at slow (0.012 LSB),
far below 0.2 LSB. The rest is common to both ramps and cancels in the
code. The ramp side therefore keeps ramp_gen alone as its source, and no
matching source impedance is added. The table was made on the comparator
with its readers of x and y on ``vpb`` and an 8 um late-clock capacitor.
The same run on the present comparator, at the bench's 1 ns ceiling, left
-0.177, -0.168, -0.153 and -0.142 mV at tt and -0.161, -0.151, -0.177 and
-0.144 mV at slow, in the table's order, so the common-mode part is
+0.025 mV at tt and -0.004 mV at slow. The converter runs with vrst at
0.1 V, as in this table.

Mismatch at slow
~~~~~~~~~~~~~~~~

The offset_change run (``signoff sim signoff/column.toml offset --corner
slow --samples 50``, 1 ns ceiling) was stopped after 21 of its 50 samples
to free the machine, so the row has no sigma from it. On the comparator
with 16 feedback units, its readers of x and y on ``vpb`` and an 8 um
late-clock capacitor:

- In 13 of 21 samples the decisions at 0.2 V never change sign between
  about -159 mV and +140 mV of input difference (samples 2 to 6, 9, 11,
  12, 14 and 16 to 19).
- In 8 samples they change once, at -128.2, -102.7, -19.2, 53.5, 90.3,
  90.4, 95.4 and 136.9 mV (samples 20, 10, 8, 15, 1, 13, 21 and 7). These
  are far outside the reset ramp's window of about 32 mV and, as the time
  step table shows, not trips of the input stage.
- The trip at 0.8 V in those 8 samples lies between -58.8 mV and +11.3 mV
  (5.1, -14.6, 11.3, 3.2, 2.8, -9.4, -58.8 and -13.7 mV), a sample sigma of
  22.2 mV.

So at slow and 0.2 V the comparator does not decide on its input, and
neither offset_raw nor offset_change can be measured there. The row stays
open with the slow corner's resolution rows, whose cause it shares.
