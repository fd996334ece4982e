Behavioural model
=================

The model in ``naha_column.model`` converts column-line levels to codes with
a few equations, step by step as the converter does, and applies the
controller's own counting rule to the decisions. Its parameters come from
short block simulations at the corner being judged, so the model carries
that corner's ramp, coupling, droop and comparator. It gives the
code-density INL, which no transistor run could afford, and it is compared
with a transistor conversion at typical.

Equations
---------

Time is counted in 400 ns steps from each ramp's count-0 edge, and each
step's decision reads the inputs at the step's half, x = n + 0.5, where the
comparator starts to evaluate. N = 288 is the length of the signal ramp.

- Ramp generator, a quadratic in time, with s the step size of its end-point
  line and b its bow (its largest rise above that line, at mid ramp)::

      ramp(x) = s x + 4 b x (N - x) / N^2

- Ramp-side input. The clamp releases inn at vrst while the ramp sits at its
  pre-run level p (in steps), and the ramp is then reset, so::

      inn(x) = vrst + g_ramp (ramp(x) - p s)

  The reset ramp adds its own small start shift.
- Column-side input, with V_s the column at the clamp's release, V_r the
  column at the signal ramp's start and D the droop rate::

      reset ramp:  inp = vrst - g_col D t
      signal ramp: inp = vrst + g_col (V_r - D t - V_s)

  t is the time from the clamp's release (reset ramp) or from the signal
  ramp's start (signal ramp).
- Comparator, at the common mode cm = (inp + inn) / 2, with its offset
  V_os(cm), delay parameters t0(cm) and tau(cm), and dead band V_d(cm)::

      v = inn - inp - V_os(cm) + noise
      delay = t0 + tau ln(1 mV / |v|)
      decision = (v > 0)        if |v| > V_d and delay <= 200 ns
      decision = previous one   otherwise

  A decision that needs more than the 200 ns half period counts as none in
  its step, and the latch then holds its last decision. Each ramp starts with
  the latch high, as the ramp before it ended. The four comparator
  parameters are interpolated linearly in common mode between the measured
  points and held at the grid's ends.
- Controller: the first high decision of each ramp gives its count (31 and
  288 when there is none), code = clip(signal - reset, 0, 255), and over is
  raised for a reset count at either end or a signal ramp with no crossing.
  An overexposed pixel therefore reads 255 with over.
- Source follower: the column line against the photodiode as a quadratic.
  It only maps pixel levels to column levels and plays no part in the INL,
  which is referred to the column line.

The LSB at the column line is s g_ramp / g_col. Noise is a seeded Gaussian
added to each decision. Both benches run it at zero, because the INL row is
a static figure and ngspice's devices are silent in transient, so the
transistor conversion that the model is compared with has no noise either.

Parameters
----------

The model bench (``python3 -m naha_column.model_bench``) runs four decks
through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` at the corner, each a
single transient, at most two at once with one thread each.

=================  ===========================  ===========================================
Parameter          Deck                         How it is found
=================  ===========================  ===========================================
s, b               benches/model_ramp.sp        bias and ramp_gen through one row's ramp
                                                phases, loaded as in the column: the
                                                coupling network into the comparator's
                                                inputs (held disabled) and the column's
                                                wire loads. A quadratic is fitted to the
                                                signal ramp from its second step on.
p, start shift     benches/model_ramp.sp        ramp at the clamp's release, and the reset
                                                ramp's offset from the same quadratic
g_col, g_ramp      benches/model_coupling.sp    the coupling network loaded by the disabled
                                                comparator. The column line and then the
                                                ramp step up by 0.1, 0.3 and 0.5 V, and
                                                each gain is the slope of the differential
                                                input against it.
follower, D        benches/model_follower.sp    pixel3t, bias and 1 pF of column line. The
                                                column's slope over 8 us of dark level gives
                                                D, and twelve flashes of 1.86 fC give the
                                                transfer.
V_os, t0, tau,     benches/model_comparator.sp  coupling, comparator, level shifter and
V_d                                             its inverter, driven from 20 kohm and 1 pF
                                                on each side at cm = 0.1, 0.2, 0.35, 0.5 and
                                                0.7 V
vrst               column harness               its vrst parameter (0.1 V)
=================  ===========================  ===========================================

The ramp's load matters. Loaded as in the ramp bench (a bare 1 pF MIM into
31 fF), the ramp rose 1.999 mV a step at typical, while the column run of the
agreement bench measured 1.942 mV. The extracted coupling network puts about
18 fF from the ramp to ground and 6 fF to the column line, and the wire load
adds 5 fF. With that load the deck gives 1.944 mV. The ramp then also bows
by -0.13 LSB (below its end-point line in the middle), most likely because
the comparator's input capacitance, that of MOS gates, changes with the
input voltage.

At each common mode the comparator deck clamps both inputs to vrst, and then
sets a new input difference before every evaluation. A 20 mV low preset is
followed by a staircase from -2.5 mV to +2.5 mV in 0.5 mV steps, rising as
a ramp does. Two rising steps of 2 mV and 6 mV then follow, each after a
low preset. Each decision is read at the output of the inverter behind the
level shifter, at the next rising clock edge, as the controller reads it.

- The offset is the midpoint between the staircase's last low decision and
  its first high one, so it is known to 0.25 mV. On a rising staircase a dead
  band looks like an offset, and the model takes it as one, because the
  converter's ramps only rise.
- t0 and tau come from a straight-line fit of the timed rising decisions
  against ln(1 mV / overdrive), raised to the slowest of them.
- V_d is the largest overdrive that gave no correct decision in its half
  period: a preset left high, a staircase step above the offset left low, or
  a rising step left low. It is a lower bound, since no larger overdrive
  than the preset is tried.
- Decisions 20 mV below the trip that read high at more than half of the
  presets stop the bench, since the comparator is then inverted or decides
  nothing.

The deck runs at reltol 1e-4 with a 1 ns step ceiling. On the typical
corner that gave the decisions of a 0.1 ns ceiling at the default tolerance,
with delays within 2 ns, in 100 s of CPU against 590 s.

Code-density INL
----------------

The signal level is swept below the reset level (the dark level from the
follower deck) from -4 to 272 LSB in steps of 1/32 LSB. The histogram of
the codes gives the transition levels T_1 to T_255, and the INL of each is
its distance from the end-point line through T_1 and T_255, in average code
widths. The figure ``inl_lsb`` is the largest magnitude. An ideal ramp and
comparator read 1/32 LSB, the sweep's resolution, and a bow of b reads
b (255/288)^2, since the crossings span 255 of the 288 steps.

Results
-------

Model, parameters from block simulations at each corner, with bias,
ramp_gen, pixel3t and the kit cells as schematics and the comparator,
coupling network and level shifter extracted (kind models). Runs:
``signoff sim signoff/column.toml model --corner tt -j 2`` and
``signoff sim signoff/column.toml model --corner slow,fast -j 2`` with
``NAHA_MODEL_JOBS=1``.

=========================  ========  ========  ========
Figure                     tt        slow      fast
=========================  ========  ========  ========
inl_lsb (at most 1)        0.206     5.13      0.132
lsb_mv                     1.944     1.692     2.263
bow_lsb                    -0.131    -0.105    -0.117
pre_run_lsb                16.52     16.40     16.65
column_gain                0.967     0.971     0.962
ramp_gain                  0.967     0.971     0.961
sf_gain                    0.825     0.819     0.829
droop_mv_per_ms            2.78      0.16      258.5
dead_band_mv (worst)       0         19.4      0
CPU of the four decks, s   251       228       250
=========================  ========  ========  ========

Comparator points (offset in mV, delay to the decision at 2 mV in ns, dead
band in mV):

=====  ===================  ===================  ===================
cm, V  tt                   slow                 fast
=====  ===================  ===================  ===================
0.10   -0.25, 19.5, 0       -0.26, 76.0, 0       -0.25, 8.9, 0
0.20   -0.25, 21.6, 0       -0.26, 106.5, 0      -0.25, 9.5, 0
0.35   -0.73, 40.9, 0       none, none, 19.4     -0.25, 10.5, 0
0.50   -1.22, 54.7, 0       none, none, 19.4     -0.73, 13.3, 0
0.70   -0.25, 29.2, 0       -0.27, 118.6, 0      -0.25, 11.2, 0
=====  ===================  ===================  ===================

At typical the INL comes from the ramp's bow and from the offset's change
with common mode, about 1 mV deeper at 0.5 V than at either end. At slow the
comparator makes no decision within the half period at 0.35 V, even with
19.4 mV of overdrive, and at 0.5 V only late ones, as the resolution bench
and the column bench show (design failures note, resolution at slow). The
model carries these as missing decisions, so conversions crossing between
about 0.2 V and 0.7 V come late, and the INL misses its limit at slow.

The decks take about 4 minutes of CPU a corner, most of it the comparator
deck, against the 3 minutes that the plan's budget gives the bench.

Agreement with the transistors
------------------------------

The agreement bench (``python3 -m naha_column.agreement``) runs the column
deck at the column bench's three flash levels and the model's four block
decks in one queue, reads the column line at the clamp's release and at the
signal ramp's start from each conversion, and prints the largest difference
between the model's code and the transistor code.

It first ran at typical (``NAHA_COLUMN_JOBS=2 signoff sim
signoff/column.toml agreement --corner tt -j 2``) while the ramp deck still
loaded the ramp with a bare MIM into 31 fF, and read ``code_diff_lsb`` = 7,
because the model's step was 3 % too large (design failures note, model).
With the ramp loaded as in the column, the bench was run again
(``NAHA_COLUMN_JOBS=3 signoff sim signoff/column.toml agreement --corner tt
-j 3``) and read ``code_diff_lsb`` = 1, which meets the row at its limit.
The model took a step of 1.9436 mV and a bow of -0.131 LSB, and the
conversions took 907, 853 and 951 s of CPU.

==============  =======  =======  =======
Level           1        2        3
==============  =======  =======  =======
transistors     38       145      248
model, first    37       141      241
model, present  39       146      249
==============  =======  =======  =======

Every level reads one code more in the model. The model's reset count reads
16 where the transistors read 17, within the 0.25 mV to which the staircase
knows the offset at 0.1 V, so the difference is the reset count's and is
common to the three levels.

Planted fault
-------------

``tests/faults/ramp_mirror_drain.patch`` wires one of the ramp mirror's four
diode units as a second output. On a copy with the patch applied and
``make netlists`` rerun, ``signoff sim signoff/column.toml model --corner tt
-j 2`` read ``inl_lsb`` = 1.219, with a step of 5.14 mV and a bow of
1.50 LSB, against 0.206 on the design.
