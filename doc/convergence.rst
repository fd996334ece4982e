Time-step convergence
=====================

The comparator's inputs float on the coupling capacitors while the clamp is
open, and every regeneration kicks them through the input gates'
capacitance. A transient step that spans a regeneration can lose or gain
charge there, which shows as a drifting input and, in the column, as wrong
decisions. Every bench that decides is therefore rerun at typical under a
series of solver settings. We try tighter charge and truncation tolerances
first, then lower ceilings on the time step, and each bench runs at the
cheapest setting whose figure agrees with the finest one run:

- column: code error within 0.2 LSB, and the same codes and reset counts;
- overload: every voltage extreme within 0.2 mV;
- resolution: within 0.2 ns, two points of its 0.1 ns table;
- reset count: the same count, and the window at the comparator within 0.1 mV.

The studies are ``make convergence-column``, ``make convergence-overload``,
``make convergence-resolution`` and ``make convergence-reset``. Each reruns the deck of a ``signoff
sim`` run at typical with only the ``.option`` and ``.tran`` lines changed.

Settings
--------

=================  =============================================  ==============
Setting              Options                                        Step ceiling
=================  =============================================  ==============
default            none (trap, reltol 1e-3, trtol 7)              output step
charge             reltol=1e-4 chgtol=1e-16 abstol=1e-14          output step
truncation         as charge, and trtol=1                         output step
ceiling            none                                           as named
=================  =============================================  ==============

The output step is 20 ns in the column and overload decks and 0.1 ns in the
resolution deck, and ngspice takes it as the ceiling when none is given.
Gear integration was not tried.

Column
------

The study reruns the column deck at typical, vrst 0.1 V, for flash level 2
(1.9 nA, about half of full scale), which takes its signal ramp through the
common modes where the comparator errs (see the design failures note,
column conversions on the late-clock comparator). The 2 ns line is level 2
of ``signoff sim column``, tt. Drift is the largest change of inp - col or
inn - ramp from one evaluation to the next, read while the comparator is
idle, and a wrong decision is one that disagrees with the sign of
inn - inp by more than 5 mV.

==============  ============  ===========  ==========  ==========  ========  ========
Setting         Code (ideal)  Reset count  Error LSB   Drift uV    Wrong     CPU (s)
==============  ============  ===========  ==========  ==========  ========  ========
default, 20 ns  91 (137.43)   17           46.43       6           18        1004
charge, 20 ns   unfinished    \-           \-          \-          \-        > 2350
ceiling 2 ns    99 (139.16)   11           40.16       7           14        1583
==============  ============  ===========  ==========  ==========  ========  ========

The inputs hold their charge at both ceilings, within 7 uV a step, yet the
wrong decisions differ, so they are not a time-step effect that a finer
ceiling would remove. The code error does not stop moving at any setting
tried, because the comparator's wrong decisions set it. The charge
tolerances at 20 ns cost more than the 2 ns ceiling before they finished,
so they cannot be the cheapest setting, and truncation (trtol 1, tighter
still) was not run on the column. A 1 ns ceiling was not run either: at
about 3200 s a conversion it did not fit in the time. The column deck stays
at trap with a 2 ns ceiling, the setting on which its floating inputs are
shown to hold, until the wrong decisions are mended and the study can be
repeated on all three levels.

Levels 1 and 3 at 2 ns (``signoff sim column``, tt, and the study's rerun of
level 3 on the same corner files) drift by 7 uV and 6 uV and make 1 and 2
wrong decisions.

With reltol 1e-4 the ceiling was studied again on level 2 at typical, the
column deck of ``signoff sim column`` with only its ``.tran`` line changed,
once on the drawn blocks of the CI run and once on the comparator whose x
and y are balanced (design failures note, extracted comparator). CPU is for
one conversion on a machine loaded with about twelve other ngspice runs, so
it reads about twice the CPU of an unloaded run.

=======================  ============  ===========  ========
Drawing, ceiling         Code (ideal)  Reset count  CPU (s)
=======================  ============  ===========  ========
CI drawing, 2 ns         136 (145.3)   17           1881
CI drawing, 20 ns        136 (145.5)   17           1451
balanced, 2 ns           145 (145.4)   17           1958
balanced, 20 ns          145 (145.5)   17           1662
=======================  ============  ===========  ========

At this tolerance the output step of 20 ns as ceiling gives the same codes
and reset counts as 2 ns for about four fifths of the CPU, so the column deck
now runs at trap, reltol 1e-4 and the default ceiling. The CI drawing's
9 LSB error is the offset of its unbalanced x and y, not a solver effect.

Comparator alone
----------------

The column's wrong decisions were traced to the solver (design failures
note), so the decision itself was studied on a deck of the comparator alone
at typical: the schematic's comparator behind 1 pF coupling capacitors, the
column side through 52 kohm and 1.1 pF, ideal well biases, and two or more
evaluations of the same input. A wrong entry is an evaluation whose q
disagrees with the sign of inp - inn. CPU is for one 2.7 us run of the
first pair, five runs side by side.

========================  =============  =============  =============  ========
Setting                   0.377/0.274 V  0.377/0.330 V  0.30/0.20 V    CPU (s)
========================  =============  =============  =============  ========
default, 2 ns             1 of 2 wrong   1 of 2 wrong   not run        8.3
trtol=1, 2 ns             right          right          right          10.5
reltol=1e-4, 2 ns         right          right          right          11.2
default, 1 ns             1 of 2 wrong   right          1 of 2 wrong
default, 0.5 ns           1 of 2 wrong   1 of 2 wrong   1 of 2 wrong
default, 0.2 ns           right          1 of 2 wrong   right
default, 0.1 ns           right          right          right          50.7
reltol=1e-4, 0.1 ns       right          right          right
default, 0.05 ns          right          right          right
========================  =============  =============  =============  ========

A lower ceiling alone does not converge the decision until 0.1 ns, while
the tighter charge tolerance gives the converged answer at 2 ns for a third
more CPU. The column deck therefore runs at reltol 1e-4 with its 2 ns
ceiling.

Overload
--------

The study runs the overload deck on the corner files of ``signoff sim
column``, tt, up to 50 us, which takes in the overexposed pixel's reset, the
reset ramp and the start of the signal ramp. A run to 1160 us at a fine
ceiling was out of reach in the time, so the code and the extremes after
50 us are not part of this table.

==============  ==========  ==========  ==========  ==========  ========
Setting         inp max V   inn max V   Lowest mV   col min V   CPU (s)
==============  ==========  ==========  ==========  ==========  ========
default, 20 ns  1.29042     0.130719    -50.661     0.713194    218
charge, 20 ns   1.29317     0.130790    -50.896     0.713197    965
trunc., 20 ns   1.29317     0.130790    -50.896     0.713197    913
ceiling 2 ns    1.29302     0.130750    -50.884     0.713195    339
ceiling 1 ns    1.29310     0.130722    -50.891     0.713241    518
==============  ==========  ==========  ==========  ==========  ========

The default 20 ns step misses the column-side peak by 2.7 mV and the lowest
input by 0.23 mV. The truncation setting gives the charge setting's figures
to the last digit. From the charge setting on, every figure lies within
0.2 mV of the 1 ns run (2 ns: 0.08 mV, 0.03 mV, 0.007 mV and 0.05 mV), and
the 2 ns ceiling is the cheapest of those settings, so the overload deck
runs at trap with a 2 ns ceiling. At that ceiling a run to 1160 us needs
about 2.5 hours of CPU (about 7 s a microsecond here, and 9 s in the column
deck), more than a CI run allows.

The deck in CI therefore stops at 178 us, about 19 us after row_sel falls
(159.2 us, printed by the deck as row_end_us), so it takes in the whole
overexposed row and the controller's return to idle. The 1 ms idle is the
overload idle record, made by ``make overload-idle`` outside CI. The
deck keeps the 2 ns ceiling and runs at reltol 1e-4 as the column deck
does, because its code rests on the comparator's decisions: the signal
ramp must pass without a decision that reads as a crossing. We ran the
whole CI deck at tt with the drawn blocks extracted, at reltol 1e-4 in
``signoff sim overload`` and at ngspice's default reltol in the study's
rerun of the same run deck (``make convergence-overload-ci``). Its peaks
differ from the 50 us table's, which was run on the schematic.

==================  ==========  ==========  ==========  ==========  ====  ========
Setting, 2 ns       inp max V   inn max V   Lowest mV   col min V   Code  CPU (s)
==================  ==========  ==========  ==========  ==========  ====  ========
default reltol      1.27515     0.619888    -34.434     0.710924    255   1797
reltol 1e-4         1.27534     0.619937    -34.488     0.710900    255   2680
==================  ==========  ==========  ==========  ==========  ====  ========

The figures move by 0.19 mV (inp peak), 0.05 mV, 0.05 mV and 0.02 mV, and
the code stays 255, so at tt the default tolerance agrees within the
study's 0.2 mV for two thirds of the CPU. The deck keeps reltol 1e-4 all
the same. The inp peak sits at the edge of the bound, the default
tolerance decided wrongly at a 2 ns ceiling in the comparator study above,
and the default was not run at slow and fast, where the code would have to
be shown again.

The CPU times were taken on a machine shared with other runs, so an
unloaded run takes less. The CI run at slow took about 2650 s and at fast
about 2330 s. The bench's time-out in CI is 100 minutes, twice the
slowest of these with a margin, because CI runs take about twice the CPU
of an unloaded run.

Resolution
----------

The resolution deck drives the coupling network through the pixel's
follower and ramp_gen (comparator note, resolution through the column's
drives). Its idle passes, which set the photodiode current with the
comparator disabled, run at a 2 ns ceiling and are not part of the study.
The timed run's ``.tran 0.1n`` was checked at typical and 0.25 of vdd. The
0.1 ns line is ``signoff sim signoff/column.toml resolution --corner tt
--at vdd=1.0 --at cm_frac=0.25 -j 1 --out build/resdrive_fix_tt``, and the
0.05 ns line the study's rerun of that run deck (``python3 -m
naha_column.deck_convergence resolution --run build/resdrive_fix_tt
--point tt_cm_frac_0.25_vdd_1.0 --only ceiling_0.05n --parallel 1``).

================  ==========  ===========  ===============
Setting           Rise (ns)   Fall (ns)    Resolution (ns)
================  ==========  ===========  ===============
ceiling 0.1 ns    25.37       25.66        25.66
ceiling 0.05 ns   25.37       25.66        25.66
================  ==========  ===========  ===============

Both decisions agree to 0.01 ns, and the input difference at the timed
edges to 0.002 mV, so the deck keeps ``.tran 0.1n`` with no ceiling of its
own. The 0.05 ns run took 459 s of CPU on a shared machine, and the 0.1 ns
signoff run about 5.5 minutes of wall time beside it.

The earlier deck, with 20 kohm sources on both coupling capacitors and the
comparator of that time, gave the table below at the same point. Its figure
stopped moving at the 0.1 ns step, which is also its ceiling: halving it
moved the figure by 0.04 ns, while 0.2 ns was 0.4 ns off, and tighter charge
tolerances at 0.1 ns changed it by 0.02 ns for more CPU.

================  ===============  ==========
Setting           Resolution (ns)  CPU (s)
================  ===============  ==========
ceiling 0.5 ns    17.97            70
ceiling 0.2 ns    16.43            170
ceiling 0.1 ns    16.82            305
charge, 0.1 ns    16.84            326
ceiling 0.05 ns   16.86            675
================  ===============  ==========

Reset count
-----------

The reset count is recorded under mismatch at slow, so this study reruns
the first mismatch sample of ``signoff sim`` on the reset-count deck at slow
(``make convergence-reset``). Every setting keeps the column deck's charge
tolerance (trap, reltol 1e-4), since the comparator-alone study found the
default tolerance wrong at every ceiling above 0.1 ns, and only the ceiling
is lowered.

===================  ===========  ========
Setting              Reset count  CPU (s)
===================  ===========  ========
reltol 1e-4, 2 ns    13           188
reltol 1e-4, 1 ns    13           270
reltol 1e-4, 0.5 ns  13           306
===================  ===========  ========

The sample crosses at count 13, inside the window, and lands on the same
count at every ceiling, so the reset-count deck runs at the 2 ns ceiling.
This is the run of the present comparator, extracted, with the pixel, bias
block and ramp generator as schematics (``make convergence-reset``,
samples 1 and 2 counted 13 and 14). An earlier run of this study on the
comparator before its late clock driver was changed made no crossing at
all, so it showed only that the window and the decisions hold. The CPU
times come from a machine shared with other runs.
