Front end
=========

The front end is the 3T pixel, the bias block and the ramp generator. All
three are xschem schematics in ``xschem/`` and are netlisted by
``make netlists``. Every bias comes from the bench's 0.5 uA into ``ibias``,
and no block is self-biased, so none needs a start-up run. One node is held
by a feedback loop: ``vpb`` comes from a flipped follower, whose PMOS
follower M37 drives the gate of the shunt M39 that sinks the node's current.
No stability run of that loop is made.

Pixel
-----

The pixel (``pixel3t``) has a hard reset through a PMOS, an NMOS source
follower and an NMOS select switch, all g5v0d10v5 devices on ``vdd33``. The
photodiode is not part of the cell. The benches place a
sky130_fd_pr__diode_pw2nd_05v5 with ``area=42 perim=26`` on ``pd``, which
gives about 30 fF on ``pd`` at typical with the follower's gate and the reset
drain included.

======  ===============  =====  =====  ======================================
Device  Type             W um   L um   Connections
======  ===============  =====  =====  ======================================
M1      pfet_g5v0d10v5   0.42   0.5    reset, pd to vdd33, gate row_rst_n
M2      nfet_g5v0d10v5   1      1      follower, gate pd, source sf
M3      nfet_g5v0d10v5   4      0.5    select, sf to col, gate row_sel
======  ===============  =====  =====  ======================================

The PMOS reset takes ``pd`` all the way to ``vdd33``, so the follower's gate
and the select's gate sit at the same level in the dark. We size the follower
long and the select wide to keep the select in triode there. A first cut with
a 1/0.5 follower and a 2/0.5 select left the select working as a second
follower (dark level 2.10 V, gain 0.39 at typical). With 1/1 and 4/0.5 the
select drops about 2 mV and the gain is 0.82.

Bias
----

The bias block (``bias``) mirrors ``ibias`` through long g5v0d10v5 NMOS units
(W 2 um, L 6 um). Each output is built from whole units so that the ratios
stay put over the corners.

============  ============================  ======================================
Output        Devices                       Function
============  ============================  ======================================
ibias         M1 to M4, four units          diode of the mirror
icol          M5 to M8, four units          column load, 0.5 uA
vpb           M30 to M41, C2                the comparator's n-well bias, about
                                            0.42 V below vdd at typical
vnb           M42 to M47, C3                the feedback gates' p-well bias,
                                            about 0.28 V at typical
iramp         M13 to M17, five units in     about 21 nA into the ramp
              series, L 6.5 um              generator's PMOS diode
floor         M18 to M22 in series, M23,    floor device on the column line
              M24, M25, M26
============  ============================  ======================================

Notes on the choices:

- The mirror first used one W 8 um diode against W 2 um outputs. The ratio
  then moved by about 9 % over the corners, because the kit's g5v0d10v5
  threshold shift depends on the width. With equal units it moves by 3 %.
- ``vpb`` and ``vnb`` come from replica junctions. One mirror unit
  (0.125 uA) feeds a reference leg of lvt diodes, from which a long NMOS
  (W 0.42 um, L 8 um) sinks about 10 nA through four pfet_01v8 replicas
  (W 20 um, L 0.5 um, explicit junction areas) whose p+ / n-well junction is
  forward biased by that current. An lvt PMOS diode in series with the
  replica cancels the Vgs of the flipped follower that drives ``vpb``
  (M37 and M38, with the lvt NMOS M39 of W 40 um, L 0.15 um, ten in
  parallel, as its shunt), so ``vpb`` sits a junction drop below vdd and
  can both sink and source. A g5v0d10v5 device
  limits the follower's current, and a weak lvt pull-up (M41, about 0.1 uA)
  keeps the node from floating up.
- ``vnb`` is built the same way on an n+ / p-well replica (four nfet_01v8,
  W 20 um, L 0.5 um) with a matched lvt diode and an lvt NMOS follower
  (M45, W 12.6 um, L 2 um). The follower's drain is fed from vdd through an
  lvt PMOS limiter (M46, about 0.3 uA), and a pull-down (M47, about
  0.25 uA) holds the node when the wells draw nothing.
- Both nodes are decoupled by a 30 um by 30 um MIM capacitor (C2, C3),
  because the clock kicks a well node by about 100 mV through 10 kohm.
  Both levels fall as the die warms. The design review's cases H1 to H5
  give the reasons for these choices.
- The ramp current is set by the series stack. A stack of five 6 um units
  gave 5.55 nA at the ramp. We lengthened the stack's units to 6.5 um, which
  gives 5.15 nA and 2.00 mV a step at typical.
- The floor device M26 (W 0.42 um, L 1 um) is a follower from ``vdd33`` whose
  gate comes from the replica M25 (W 1 um, L 0.5 um). M25 carries about
  22 nA from the PMOS mirror M23 and M24 and has its source on ``vdd``, so
  the floor sits a fixed gate-source difference below ``vdd``. The floor
  then holds between 0.70 and 0.73 V over the three corners. A floor at
  0.8 V would draw about 2 % of ``icol`` at 1.0 V at the fast corner, so we
  keep it near 0.72 V, where it draws under 0.4 %.
- The replica's 22 nA flows into ``vdd``. The comparator's budget on that
  rail is about 8 uA, so the rail as a whole still sources current.

Ramp generator
--------------

The ramp generator (``ramp_gen``) mirrors the current that ``iramp`` draws
from four diode-connected pfet_01v8 units (M1 to M4, W 2 um, L 4 um) into one
output unit M5, so it delivers a quarter of it. The cascode M6 (W 1 um, L 4 um)
has its gate on ``vss``. M7 (nfet_01v8, W 0.42 um, L 0.5 um) resets the ramp
to 0 V while ``ramp_rst`` is high, and C1 is a 1 pF cap_mim_m3_1 (W and L
22.2 um).

Note that a cascode biased from two stacked diodes does not fit. A long
pfet_01v8 needs a source-gate voltage of 0.86 to 0.93 V at these currents, so
two of them leave the NMOS sink of the bias block with no headroom at 1.62 V.
With the gate of M6 on ``vss`` the cascode node sits between 0.98 and 1.05 V
over the corners, which keeps M5 and M6 in saturation over the whole ramp
(0.675 V at its highest, at the fast corner).

With the clamp open the ramp node carries C1, the series pair of the 1 pF
coupling capacitor and the comparator input, and the switch junctions,
1.03 pF in all.

The ramp bench measures ``bow_lsb`` with a MIM capacitor in place of the
comparator's input (benches below). The ramp bows more in the column's own
load, the comparator and the extracted coupling network, and the model note
gives that bow (results).

Levels at the ports
-------------------

=========================================  ========  ========  ========
Quantity                                   tt        slow      fast
=========================================  ========  ========  ========
Column dark level (V)                      1.919     1.726     2.127
Column at full scale (V)                   1.407     1.214     1.615
Floor with pd pulled low (V)               0.715     0.696     0.727
Floor current at 1.0 V (nA)                0.68      0.23      1.90
Follower gain at dark                      0.820     0.813     0.824
Photodiode charge for full scale (fC)      18.7      21.6      15.5
Ramp current (nA)                          5.15      5.01      5.33
Step size, LSB (mV)                        2.00      1.73      2.35
Ramp after 288 steps (V)                   0.575     0.497     0.675
Ramp-side comparator input at the end (V)  0.857     0.781     0.954
iramp node (V)                             0.94      0.69      1.22
=========================================  ========  ========  ========

Full scale is 512 mV below the dark level. The comparator input on the ramp
side starts from the clamp level, which was 0.3 V in these runs and is now
vrst = 0.1 V, so the ramp-side row above reads 0.2 V lower today. ``icol`` sinks 0.5 uA. The
``iramp`` output sinks about 21 nA, within 1 % of its full value once its node
is above 0.27 V, and the ramp generator's diode holds that node at 0.69 V or
more. The step size follows the MIM capacitance, so full scale in codes
changes with the corner. The photodiode's capacitance changes with the corner
too (30, 34 and 25 fF).

Benches
-------

Each bench is a plain deck that prints ``name = number``, and each one prints
a failing value when a measure or the run itself fails.

- ``benches/ramp.sp`` runs the bias block and the ramp generator for 288
  steps after a reset, with the ramp loaded through a 1 pF coupling
  capacitor into a 31 fF MIM capacitor (W and L 3.8 um), in place of the
  comparator's input, which only an open clamp switch ties to vrst. The
  switch lines come from kit buffers. The step size ``lsb_mv`` is the rise
  from one step after the release to the end of the ramp, divided by 287.
  The first step is left out because the reset switch's charge injection
  settles in it. ``bow_lsb`` is the largest distance from the straight line
  through those two points.
- ``benches/pixel.sp`` resets the pixel, takes the dark level, fires a
  flash of 18.6 fC with the row deselected, selects the row, and then
  overexposes the pixel with a 60 fC flash. A second bias block with its
  floor output held at 1.0 V gives the floor device's current there. The
  small-signal gain comes from an ac analysis at the reset level.
- ``benches/noise.sp`` estimates the input-referred noise of both samples
  (see below).

Figures at the three corners:

==================  ========  ========  ========
Figure              tt        slow      fast
==================  ========  ========  ========
lsb_mv              1.999     1.727     2.349
bow_lsb             0.011     0.009     0.016
col_dark_v          1.919     1.726     2.127
sf_gain             0.820     0.813     0.824
col_fs_v            1.407     1.214     1.615
col_floor_v         0.715     0.696     0.727
floor_share_pct     0.14      0.05      0.38
input_noise_mv      1.90      3.31      1.15
==================  ========  ========  ========

The noise row applies at typical only. The noise figures come from
``signoff sim signoff/column.toml noise --corner tt,slow,fast`` with the
measured 1.53 ns window and the comparator extracted, the others from the
earlier runs of the ramp and pixel benches.

Noise estimate
--------------

ngspice has no periodic noise analysis, so ``input_noise_mv`` is an estimate,
and the deck says so. It is the root sum of squares of five parts, referred
to the column line.

================  =======  ===================================================
Part              tt, mV   How it is found
================  =======  ===================================================
pixel_reset_mv    0.43     kT/C on pd, twice for delta-reset sampling, times
                           the follower's gain. C comes from an ac analysis.
column_mv         0.20     .noise at the column line, weighted by
                           2(1 - cos 2 pi f dt) for two samples 128 us apart
comparator_mv     1.81     .noise of an input half, input-referred, for two
                           halves and two samples, up to 1/(2 t) for the
                           window t that the S-curve gives
ramp_reset_mv     0.09     kT/C on the ramp node, once for each ramp
ramp_current_mv   0.35     .noise of the output current, integrated on the
                           ramp node over a 32-step and a 288-step ramp
================  =======  ===================================================

Notes on the method:

- The reset switch is held on in the column analysis so that ``pd`` sits at
  its reset level. Its contribution is taken out of the column sum, since
  the reset part already covers it.
- The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise. We saw it
  on the select switch when it carries no current. In the deck the select
  carries 0.5 uA, and its own contribution is still replaced by 4kT times
  its on-resistance, shaped like the follower's response. The deck fails if
  the select's noise turns negative.
- The .noise integral of the reset at ``pd`` read 0.40 mV against 0.43 mV
  from kT/C, so both reset parts use kT/C.
- The comparator part instantiates the schematic's comparator, so its unit
  counts and loads are those of the generator's output. ``ck`` and
  ``ck_late`` are held high and ``y`` at the metastable level found by a DC
  sweep, so the feedback gates onto ``x`` see a fixed input and the loop is
  open. The worst of 0.1 V, 0.35 V and 0.7 V common mode is kept, which
  spans the crossings with vrst at 0.1 V. Mid-scale is the worst at every
  corner.
- Left out: noise folded by the clocked comparator and by the sampling of
  the column, the comparator's regeneration and kickback, and the clamp's
  kT/C, which is sampled once a row and cancels between the two samples.

Comparator noise from an S-curve
--------------------------------

The .noise analysis cannot say how long the comparator integrates before
its decision is set, so the window is measured. ``benches/scurve.sp`` puts a
seeded Gaussian source (trrandom, a new value every 0.9713 ns) in series with
each comparator input, sized so that its density equals the input-referred
density of one half from a .noise analysis of the same comparator with its
loop opened (the density at 100 MHz, above most of the flicker noise). The
inputs sit behind 1 pF and 20 kohm, in place of the coupling capacitors. A
noiseless pass finds the trip point, and the input difference then steps
through eleven levels about it, seven timed decisions at each. Every timed
decision follows a decision with ``inp`` 20 mV above the level, as the
column sits above a rising ramp before their crossing. A cumulative Gaussian
is fitted to the share of decisions with ``q`` high by maximum likelihood,
and its sigma is the comparator's input-referred noise, both halves
together. The window t follows from sigma squared = density / t, less the
share that the sources lose by holding each value.

The levels are spaced by half the sigma that a 1.53 ns window would give
from the measured density, so they span 2.5 sigma either side of the trip
at any common mode. At 0.1 V that is 0.197 mV, and at 0.35 V 0.658 mV.

Run: ``make noise-scurve JOBS=2``, that is ``signoff sim
signoff/records/noise_scurve.toml scurve --corner tt`` at cm = 0.1 V and
0.35 V, 0.1 ns step ceiling, on the present comparator extracted:

====================  =====================  =====================
Figure                tt, cm = 0.1 V         tt, cm = 0.35 V
====================  =====================  =====================
one half's density    3.02e-16 V^2/Hz        3.36e-15 V^2/Hz
level spacing         0.197 mV               0.658 mV
noiseless trip        -0.9 mV                +0.3 mV
fitted trip           -0.98 mV                    not fitted
sigma, both halves    0.385 mV rms                    2.2 mV rms (see below)
window t              1.63 ns                    below 0.97 ns
bandwidth 1/(2 t)     306 MHz                    not resolved
decisions             7 at each of 11        7 at each of 11
====================  =====================  =====================

.. image:: scurve.png

The picture shows the share of decisions with ``q`` high (squares) and the
fitted curve at 0.1 V against the input difference less the fitted trip,
from -4 to +4 sigma, with grid lines at every sigma. The 0.35 V run has no
fit, so it is not drawn.

At 0.1 V the window is 1.63 ns against the 1.53 ns recorded on the earlier
comparator with 88 decisions 0.12 mV apart, so the new spacing and count
reproduce it. With 77 decisions over 2.5 sigma either side, the Fisher
information of the fitted curve gives sigma to about 19 % and the window to
about 38 %, as for the earlier 88 over 1.5 sigma. The window is well short of
the 4.3 ns that the noise row needs.

At 0.35 V the decisions at input differences from -3.0 mV to +3.6 mV
(noiseless trip +0.3 mV), seven at each level, were 0, 0, 1, 1, 4, 4, 5, 6, 6, 7 and 4 high. A
fitted sigma of 2.2 mV is more than the sources can give with any window as
long as their 0.97 ns step (1.52 mV), and the top level, 3.3 mV above the
trip, decided low three times in seven. The post-processing therefore stops
with no window, and the mid-scale window is not measured. The curve shows
either a window shorter than the source step, which the bench cannot
resolve, or decisions that the injected noise does not explain (design
failures note).

The noise deck keeps 1.53 ns and stays an estimate. It reads
``input_noise_mv`` 1.90 mV at typical with 1.53 ns and 2.19 mV with 0.97 ns
(``comparator_mv`` 1.81 and 2.11 mV, ``signoff sim signoff/column.toml noise
--corner tt --at comparator_window=1.53n,0.97n``). Mid-scale is its worst
common mode, so until the 0.35 V curve is explained the deck should take
0.97 ns, the shortest window that the S-curve bench can show, which still
meets the row with less margin.

Note that the comparator's output latch holds the previous decision, so a
timed decision that has not finished by the read counts as ``q`` high, like
the preset before it. The read comes 93 ns after the clock's fall, and the
slowest noiseless decision seen at 0.35 V took 54 ns.

S-curve run time
----------------

Every transient point of the bench is set by the 0.1 ns step ceiling, so the
run time follows the simulated time. A short run of the earlier bench with
one noisy decision a level (``signoff sim signoff/records/noise_scurve.toml
scurve --corner tt --at cm=0.35,0.1 --at fine_hold=1``, two jobs on the
shared 8 cores) gave:

================================  =========  =======  ============
Step                              simulated  points   CPU
================================  =========  =======  ============
DC sweep and .noise                                   18 s
noiseless pass, each of two       4.4 us     44,422   259 to 268 s
noisy pass, one decision a level  4.4 us     59,374   359 to 364 s
================================  =========  =======  ============

The noise sources' breakpoints add a third to the noisy pass's points. With
eight decisions a level the noisy pass is 35.2 us, about 475,000 points and
48 minutes, four fifths of a common mode's 57 minutes. The present bench
takes 77 decisions (30.8 us, 415,327 points, 2435 s and 2450 s of CPU in the
run above) and about 49 minutes a common mode, so ``make noise-scurve``
stays outside CI. Two cuts that would go further were ruled out:

- Halving the period failed at 0.35 V, where decisions near the trip take up
  to 54 ns from the clock's fall (design failures note).
- A coarser ceiling changes the decisions. At 1 ns the noiseless decisions
  at 0.1 V changed sign at random over 8 mV.

Runs
----

``make netlists`` builds the three netlists. The noise bench is in
``signoff/column.toml`` and was run with::

   signoff sim signoff/column.toml noise --corner tt

and likewise at slow and fast. The ramp and pixel benches are not yet in that
configuration. Their figures above were made with ``signoff sim`` at tt,
slow and fast on a copy of it that lists only these three cells and the
ramp, pixel and noise benches. Each run takes 3 to 12 s.

The ramp and pixel benches were also run once outside signoff, with the kit's
continuous models included directly, at these crossings:

========================================  ========  =======  ===========  ===========
Process, R and C, temp, vdd/vdd18/vdd33   lsb_mv    bow_lsb  col_dark_v   col_floor_v
========================================  ========  =======  ===========  ===========
ss, high, 70 C, 0.95/1.62/3.14            1.83      0.010    1.783        0.653
ff, low, 70 C, 0.95/1.62/3.14             2.33      0.018    1.860        0.635
ff, low, 0 C, 1.05/1.98/3.46              2.22      0.012    2.068        0.766
ss, low, 0 C, 0.95/1.62/3.14              2.21      0.012    1.726        0.696
ff, high, 70 C, 1.05/1.98/3.46            1.84      0.013    2.127        0.729
sf, nominal, 0 C, 0.95/1.62/3.14          1.93      0.012    1.843        0.678
fs, nominal, 70 C, 0.95/1.62/3.14         2.07      0.011    1.743        0.649
sf, nominal, 70 C, 1.05/1.98/3.46         2.06      0.019    2.168        0.732
fs, nominal, 0 C, 1.05/1.98/3.46          1.97      0.010    1.951        0.784
========================================  ========  =======  ===========  ===========

At the slow corner a ramp lengthened to 360 steps reaches 0.62 V with a bow
of 0.015 LSB, which covers the 0.6 V that the ramp needs at 1.62 V.

The floor drew at most 2.2 nA at 1.0 V (0.45 % of ``icol``) in these runs,
and ``vdd - vpb`` spanned 242 to 360 mV. The noise bench was not run at the
crossings, and no mismatch run was made on these blocks.

Limits for the other blocks
---------------------------

- The kit's pw2nd diode model stops ngspice (timestep too small) once the
  photodiode is forward biased by 0.1 V. An overexposure flash must leave
  ``pd`` above that, which the pixel bench does with 60 fC.
- The highest dark level (2.17 V, sf at 70 C and high supply) less the lowest
  floor in the same run (0.73 V) is 1.44 V. With a coupling gain of 0.97 and
  the clamp at 0.3 V, the coupled input then reaches about 1.70 V, and
  with vrst now at 0.1 V about 1.50 V, within the 1.8 V rating. The overload
  rows judge this at the three sign-off corners only. The overload deck
  gives 1.275 V at tt, 1.109 V at slow and 1.458 V at fast (``signoff sim
  overload``, drawn blocks extracted, 2 ns, reltol 1e-4). The peak comes
  just before row_sel falls at tt and slow, and at 44 us at fast.
- The ramp-side comparator input reached 0.95 V at the end of the signal
  ramp at the fast corner with the clamp at 0.3 V, because the step there is
  2.35 mV. With vrst at 0.1 V it reaches about 0.75 V.
- ``benches/ramp.sp`` still ties its coupled node to 0.5 V, the reset level
  of the earlier design, and was not rerun at 0.1 V.
