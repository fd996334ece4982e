Controller
==========

The controller sequences one row of the column and turns the two comparator
decisions of that row into an 8-bit code by digital CDS. It is synthesisable
SystemVerilog (``rtl/controller.sv``) with one clock, the rising edge of the
2.5 MHz bench clock, so one step lasts 400 ns. In the column benches it runs
inside ngspice through d_cosim, compiled by Verilator from the wrapper
``rtl/controller_cosim.sv``.

Ports
-----

========  =========  =====  ==================================================
Port      Direction  Width  Function
========  =========  =====  ==================================================
clk       in         1      2.5 MHz clock, rising edge active
rst_n     in         1      reset, active low, asserts asynchronously
start     in         1      starts a row when seen high while idle,
                            through two flops
cmp       in         1      level-shifted comparator decision, 1 when the
                            ramp is above the column
row_sel   out        1      row select
row_rst   out        1      pixel reset pulse in the gap
clamp     out        1      clamps both coupled comparator inputs to vrst
ramp_rst  out        1      holds the ramp at 0 V
cmp_en    out        1      enables the comparator during the ramps
code      out        8      clip(signal - reset, 0, 255)
valid     out        1      high for one clock when code and over update
over      out        1      the last row's reset count sat at either end,
                            or its signal ramp had no crossing
========  =========  =====  ==================================================

The pre-run length is the parameter ``PRE_STEPS`` (default 32, legal 1 to 512).
It sets where the reset count sits for a comparator with no offset, and it is
tuned from the measured ramp slopes.

Sequence
--------

All outputs are registers and change on the rising edge. ``start`` is
synchronised by two flops, so a row starts on the second edge after the first
edge that sees ``start`` high, and a ``start`` that changes with no relation
to the clock is safe. The row takes ``PRE_STEPS + 338`` steps, which is 370
steps (148 us) by default.

===========  =========  =======  ===============  =====  =========  ======
Phase        Steps      row_sel  row_rst          clamp  ramp_rst   cmp_en
===========  =========  =======  ===============  =====  =========  ======
idle         any        0        0                1      1          0
settle       8          1        0                1      1          0
pre-run      PRE_STEPS  1        0                1      0          0
hold         2          1        0                0      0, then 1  0
reset ramp   32         1        0                0      0          1
gap          8          1        1 in steps 1, 2  0      1          0
signal ramp  288        1        0                0      0          1
===========  =========  =======  ===============  =====  =========  ======

Steps inside a phase are counted from 0. If the synchronised ``start`` is
still high on the edge that ends the signal ramp, the next row begins on that
edge. Otherwise
the controller returns to idle, and ``clamp`` and ``ramp_rst`` rise on the
same edge as ``row_sel`` falls.

Counts and code
---------------

Both ramps start the same way. ``ramp_rst`` is high in the step before count 0
and falls on the count-0 edge, together with the rise of ``cmp_en``. The
comparator evaluates in the low half of each enabled step, and its decision
for step k is ready at the edge that ends step k.

``cmp`` enters exactly one flop, the capture flop ``decision``, on every rising
edge. The phase and step of the step that just ended are registered beside it,
so the flop always says which step's decision it holds. Every count, found
flag and ``over`` read this flop and its tags, and nothing else reads ``cmp``.
A late decision that changes at the sampling edge is therefore taken one way
by all of them, never as a found flag without its count. The capture costs one
step of latency, which is the same in both ramps and does not enter the code.

- The decision captured on the count-0 edge is tagged with the step before
  the ramp, where the latch still holds the previous phase's result. It is
  ignored in both ramps.
- The reset count (5 bits) is the first k in 0 to 31 whose decision is 1, or
  31 when there is none.
- The signal count (9 bits) is the first k in 0 to 287 whose decision is 1, or
  288 when there is none, so an overexposed pixel reads 255.
- ``over`` is set when the reset ramp has no crossing, when it crosses
  already at count 0 (the column may lie anywhere below the ramp's start), or
  when the signal ramp has no crossing. A crossing at reset count 31 is a
  measurement and does not set it.
- ``code`` and ``over`` update on the edge after the one that captures the
  last signal decision, with ``valid`` high for the following clock. They hold
  until the next row's update.

The comparator and level shifter must settle within the low half of the
clock. A decision that arrives at the sampling edge is counted in that step
or the next.

==============  =====  ===========  ==============================================
Register        Width  Reset value  Contents
==============  =====  ===========  ==============================================
phase           3      idle         current phase
step            9      0            step within the phase
decision        1      0            capture flop, the only reader of ``cmp``
decision_phase  3      idle         phase in which ``decision`` was taken
decision_step   9      0            step in which ``decision`` was taken
reset_count     5      0            reset count, preset to 31 in the hold phase
signal_count    9      0            signal count, preset to 288 in the gap
reset_found     1      0            a reset decision has been taken
signal_found    1      0            a signal decision has been taken
rst_n_sync      2      0            reset release
start_sync      2      0            ``start`` synchroniser
==============  =====  ===========  ==============================================

Reset
-----

``rst_n`` low puts every output at its idle level at once, with ``code``,
``over`` and ``valid`` at 0. The release passes through two flops, and
``start`` through two more, so a row with ``start`` already high when
``rst_n`` rises starts on the fifth rising edge after the release.

Cosimulation
------------

``make controller`` builds ``build/controller/controller.so`` with
``ngspice vlnggen``. The script names its library after the first ``.v`` source
and skips ``.sv`` names, so the Makefile links the sources under ``.v`` names
and passes ``-sv`` to Verilator.

Verilator reorders a module's ports, so the wrapper has one input vector and
one output vector. d_cosim maps the first node of each vector to its most
significant bit:

======  ===========================================================================
Vector  Nodes in order
======  ===========================================================================
input   clk rst_n start cmp
output  row_sel row_rst clamp ramp_rst cmp_en code[7] ... code[0] valid over
======  ===========================================================================

The lines below are those of the smoke deck. Under signoff the library path is
written ``$ROOT/build/controller/controller.so``. Outside signoff a relative
path is taken from the folder where ngspice runs. ::

   acontroller [clk_d rst_n_d start_d cmp_d]
   + [row_sel_d row_rst_d clamp_d ramp_rst_d cmp_en_d
   +  code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d over_d]
   + controller_model
   .model controller_model d_cosim simulation="$ROOT/build/controller/controller.so" delay=100p
   .model input_bridge adc_bridge in_low=0.6 in_high=1.2 rise_delay=100p fall_delay=100p
   .model output_bridge dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=2n t_fall=2n

The bridges' thresholds and levels accept parameters (``out_high={vdd18}``).
Every XSPICE bridge and gate delay defaults to 1 ns, so each one is set.

Two properties of the cosimulated model matter in a bench:

- d_cosim starts every output at 0, and the Verilator model runs only when an
  input changes. The outputs therefore take their reset levels on the first
  rising clock edge with ``rst_n`` low, and ``clamp`` and ``ramp_rst`` are low
  until then. A bench must keep ``rst_n`` low over at least one rising edge
  before it relies on the switch lines.
- The model is two-state. An unknown bridge input is dropped and the input
  keeps its previous level.

Verification
------------

The testbench ``tests/controller_tb.sv`` drives ``cmp`` at each falling edge,
as the comparator latch does, and holds a chosen stale level outside the
ramps, which is what the controller sees on the count-0 edges. In every step
of every case it checks the five sequence outputs against the table above, and
``code``, ``over`` and ``valid`` against the expected values. It also counts
unknown outputs at both edges of every clock from the first rising edge that
sees ``rst_n`` low.

===========================  ==============  ===============  =======  =============  =====
Case                         Reset crossing  Signal crossing  Stale    Code           over
===========================  ==============  ===============  =======  =============  =====
reset_release                16              116              0        100            0
known_difference             16              116              0        100            0
equal_samples                16              16               0        0              0
signal_no_crossing           16              none             0        255            1
reset_no_crossing            none            200              0        169            1
negative_difference          20              5                0        0              0
stale_decision_ignored       3               110              1        107            0
first_counts                 0               37               0        37             1
first_count_after_stale_one  0               37               1        37             1
stale_one_no_reset_crossing  none            200              1        169            1
last_counts                  31              287              1        255            0
last_signal_count_only       5               287              0        255            0
single_step_decisions        12 (one step)   140 (one step)   0        128            0
late_before_edge             5, late         120, late        0        115            0
late_at_edge                 5, late         120, late        0        114 to 116     0
late_after_edge              5, late         120, late        0        115            0
late_first_count_at_edge     0, late         120, late        0        119 to 121     0 or 1
late_first_count_after_edge  0, late         120, late        0        120            0
start_before_edge            16              116              0        100            0
start_at_edge                16              116              0        100            0
start_after_edge             16              116              0        100            0
back_to_back                 10, 10, 25      265, 264, 26     0, 1, 1  255, 254, 1    0
reset_mid_row                16              116              1        100            0
===========================  ==============  ===============  =======  =============  =====

In the ``late`` cases the first decision of 1 in each ramp arrives 1 ps before
the edge that ends its step, exactly at that edge, or 1 ps after it, so the
count is k, k or k + 1, or k + 1. At the edge the testbench accepts any of
those pairs of counts, but ``code`` and ``over`` must belong to the same pair.
In ``late_first_count_at_edge`` that means a reset count of 0 with ``over``, or
1 without it. In the ``start`` cases ``start`` rises 1 ps before a rising
edge, at it, or 1 ps after it, and the row must start on the second edge after
the first edge that sees it (the edge itself may count either way). In
``reset_release`` the inputs are unknown while ``rst_n`` is low and ``start``
rises with the release. In ``reset_mid_row`` ``rst_n`` falls in the middle of
a signal ramp, and the outputs are checked 1 ns later.

A zero-delay simulation cannot show two flops taking one late input
differently, so the synthesised netlist is checked as well: ``cmp`` and
``start`` must each reach exactly one cell, the D pin of a flop.

What was run, with Icarus Verilog 13.0, Verilator 5.046, Yosys 0.69 and
ngspice-45:

==============================================  ================================
Run                                             Result
==============================================  ================================
Icarus testbench, ``PRE_STEPS`` 32 and 20       23 cases each, 0 mismatches,
(pytest)                                        0 unknown outputs
Icarus elaboration, ``PRE_STEPS`` 0 (pytest)    fails with the range error
Verilator lint with ``-Wall`` (pytest)          no warnings
Yosys ``read_slang`` and ``synth``, loads of    one flop D pin each
``cmp`` and ``start`` (pytest)
Smoke deck (pytest)                             codes 100 and 255, over 0 and 1,
                                                valid high 2.00 clocks in two rows
Yosys ``synth`` (once)                          60 flops, no latches
Testbench against 5 faulty copies (once):       each caught by the testbench, and
no ``over`` at count 0, no ``start``            ``cmp`` read outside the capture
synchroniser, one ``start`` flop, untagged      flop caught by the load check
decisions, counts from ``step``; and one
reading ``cmp`` beside the capture flop
==============================================  ================================

The smoke deck closes the loop through ngspice. An ideal 2.5 nA source into
1 pF makes a ramp of 1 mV a step, reset by ``ramp_rst``. A clocked latch compares
it with a level that is 16 mV in the reset ramp and 116 mV in the signal ramp
of the first row (code 100) and 516 mV in the signal ramp of the second row
(no crossing, code 255 with ``over``). The latch holds its decision between
ramps, so the first row's signal ramp starts with a stale 1 on its count-0
edge.

Not run yet: the kit's OpenROAD flow and its timing, a gate-level simulation,
and the column bench with the transistor blocks.

Sign-off bench
--------------

The ``controller`` bench of the column configuration checks the RTL against
the Python model under Verilator and runs the reset test under Icarus. It is
a command bench with no corners (``python3 -m naha_column.controller_bench``,
or ``make controller-bench`` outside signoff) and prints these figures:

===================  ======================  ===============================================
Figure               Row                     Contents
===================  ======================  ===============================================
mismatches           controller_bench        rows whose result differs from the model
unknown_outputs      controller_reset        output ports found x or z at a clock edge
reset_errors         controller_after_reset  wrong levels during reset, wrong rows after it
rows                 none                    rows played through Verilator
reset_edges_checked  none                    clock edges at which the reset test looked
===================  ======================  ===============================================

The bench exits non-zero when a simulator fails, when a row never completes
or when a line of the simulators' output cannot be read. A row has not
completed when the testbench sees no progress for
``2 * (PRE_STEPS + 338) + 20`` steps.

Model comparison
~~~~~~~~~~~~~~~~

Every row is given by its column levels and model parameters. The bench takes
the row's decisions from ``model.decisions`` and its expected code and
``over`` from ``model.counts``, and the testbench
``tests/controller_bench_tb.sv`` plays the decisions into the controller as the
comparator would:

- The ramp position counts steps from the fall of ``ramp_rst``, and a
  decision is taken only in a step with ``cmp_en`` high.
- The decision of counted step k reaches ``cmp`` 150 ns after the falling
  edge in step k, so the capture flop takes it on the edge that ends step k.
- Between ramps ``cmp`` holds the last decision, as the latch does. The
  count-0 edge of a reset ramp therefore sees the last signal decision of the
  row before, which is 1 unless that row had no signal crossing, and the
  count-0 edge of a signal ramp sees the last reset decision.
- A ``cmp_en`` window that opens after a ``row_rst`` pulse is a signal ramp.

A row counts as one mismatch when its code or ``over`` differs from the
model, when it has other than exactly one valid pulse, or when its ramps are
not 32 and 288 steps long. A valid pulse belongs to the row whose signal ramp
ended last. The levels below come from seed 370.

============  ====  ==========================================================
Case          Rows  Levels
============  ====  ==========================================================
sweep         1060  light from -4 to 260 LSB with up to 0.5 LSB of jitter,
                    offset uniform in -20 to 20 mV, LSB 1.8 to 2.2 mV, dark
                    level 1.45 to 1.65 V, 0 to 3 idle steps before the row
no_crossing   3     offset 40 to 60 mV and light 0.6 to 0.8 V, so neither
                    ramp crosses
first_step    4     crossing at the first counted step of the reset ramp,
                    the signal ramp or both
last_step     3     crossing at reset count 31 or signal count 287
clip_low      5     signal count at or below the reset count
clip_high     5     counts 255 and more apart
overexposed   3     column at 0.85 V, held by the floor, against 1.6 V after
                    reset, so the signal ramp never crosses
back_to_back  60    15 groups of 2 to 6 rows with ``start`` held, at random
                    levels, some of them overexposed
============  ====  ==========================================================

Reset test
~~~~~~~~~~

``tests/controller_reset_tb.sv`` starts with the clock running and ``rst_n``,
``start`` and ``cmp`` unknown, and ``rst_n`` falls at 130 ns, before the first
edge. From that fall on, every output port is checked for x or z 1 ns after
both edges of every clock. A port with any unknown bit counts once at that
edge. ``cmp`` stays unknown until the first ramp, so the first count-0 edge
captures an unknown decision, which must never reach an output.

``reset_errors`` counts outputs off their reset levels 1 ns after ``rst_n``
falls or at an edge while it is low, and rows after a release that start on
the wrong edge (the third after ``start`` rises, the fifth after a release
with ``start`` high) or fail to give one valid pulse with code 100 and
``over`` low (crossings at 16 and 116).

====================  ===========================================================
Case                  Reset
====================  ===========================================================
power_up              asserted before the first edge, released with ``start``
                      high
reset_in_settle,      asserted 37 ns after an edge in the middle of that phase
reset_in_pre_run,     (in the gap while ``row_rst`` is high), released 150 ns
reset_in_hold,        before the third edge after it
reset_in_reset_ramp,
reset_in_gap,
reset_in_signal_ramp
reset_at_result       asserted while ``valid`` is high
short_pulse           a 50 ns pulse in the signal ramp that no edge sees
release_before_edge,  released 1 ps before, at and 1 ps after a rising edge
release_at_edge,
release_after_edge
reset_back_to_back    asserted in the second of two rows with ``start`` held,
                      so a row starts again on its own after the release
====================  ===========================================================

Planted fault
~~~~~~~~~~~~~

``tests/faults/controller_stale_decision.patch`` tags each captured decision
with the phase and step that begin at the capturing edge. The stale decision
of a count-0 edge then counts as step 0 and every other decision one step
late. Its ``[[fault]]`` entry expects ``controller_bench`` to fail.

Runs
~~~~

We ran ``signoff sim signoff/column.toml controller --corner tt --out
build/logic`` with Verilator 5.046 and Icarus Verilog 13.0, once on the
project and once in a copy with the fault applied, and the bench's pytest
cases:

==========================================  ==========================================
Run                                         Result
==========================================  ==========================================
bench                                       1143 rows, 0 mismatches, 0 unknown
                                            outputs, 0 reset errors, 13463 edges
                                            checked, 13 s
bench with the fault applied                1140 mismatches, 0 unknown outputs,
                                            15 reset errors
``pytest tests/test_controller_bench.py``   39 passed
==========================================  ==========================================

The fault was checked by ``signoff sim`` in a patched copy, not through
``signoff run``.
