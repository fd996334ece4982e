Controller layout flow
======================

We take the controller through the stock OpenROAD-flow-scripts flow for the
sky130hd platform, from synthesis to a routed and finished layout, and judge
the result with our own timing and routing checks. The script
``flow/run.sh`` runs the flow in ``$FLOW_HOME`` with ``flow/config.mk`` as the
design configuration and its work folder in ``build/flow``, which it empties
first. It then opens the finished database in three short OpenROAD sessions
and prints the figures of the ``flow`` bench. It exits non-zero when a flow
step or a session fails, or when a report it needs is missing or cannot be
read.

Synthesis reads ``rtl/controller.sv`` through the flow's slang frontend
(``SYNTH_HDL_FRONTEND = slang``), with ``PRE_STEPS`` at its default of 32.

Flow settings
-------------

=====================  ==========================================================
Setting                Value
=====================  ==========================================================
Corners                slow (ss_100C_1v60) and fast (ff_n40C_1v95), both repaired
Hold repair margin     0.1 ns
Core utilisation       30 %
Placement density      0.55
Cores                  2 (``FLOW_CORES`` in the environment changes this)
=====================  ==========================================================

The constraints in ``flow/constraint.sdc`` hold the 400 ns clock, a setup
uncertainty of 0.2 ns and a hold uncertainty of 0.05 ns, and a 5 % derate
(0.95 early, 1.05 late) that applies at both corners.

=========================  ===========  ==========  =======================
Ports                      Max delay    Min delay   Reference
=========================  ===========  ==========  =======================
rst_n, start               80 ns        0 ns        rising clock edge
cmp                        180 ns       0 ns        falling clock edge
every output, 10 fF load   80 ns        0 ns        rising clock edge
=========================  ===========  ==========  =======================

The comparator evaluates in the low half of the clock and its decision
reaches cmp at most 180 ns after the falling edge (160 ns of resolution and
20 ns of level shifter), so cmp leaves 20 ns for the path to its flop. That
path sets the setup slack at both corners.

Checks
------

- Routing DRC is the count of entries in the detailed router's report. The
  router leaves that report empty when it ends clean, so the count must agree
  with the router's own metric of DRC errors, or the bench fails.
- Antenna violations are the nets that ``check_antennas`` reports on the
  final database.
- Unrouted nets are signal nets with two or more pins and no wire in the
  final database.
- Setup and hold slack come from one OpenSTA session for each corner, on the
  final database with the flow's final SDC and its extracted SPEF. One corner
  is loaded at a time, so that the clock latency of one corner is never used
  at the other.

``violations`` is the sum of DRC entries, antenna nets and unrouted nets.
``setup_slack_ns`` and ``hold_slack_ns`` are the worse of the two corners,
and the bench also prints each corner's slack and each count under its own
name. The parsing is ``naha_column.flow_report``, tested by
``tests/test_flow.py``.

Results
-------

The figures below come from one run of
``signoff sim signoff/column.toml flow --corner tt --out build/flowrun``,
which took 133 s of wall time on 2 cores. They are taken on the routed
layout with parasitics extracted by the platform's own rules.

=====================  =============  =============
Figure                 slow           fast
=====================  =============  =============
setup_slack_ns         19.70          19.82
hold_slack_ns          0.323          0.120
=====================  =============  =============

=====================  =======
Figure                 Value
=====================  =======
drc_violations         0
antenna_nets           0
antenna_pins           0
unrouted_nets          0
violations             0
=====================  =======

The finished block holds 368 cells (3272 um2, 38 % of the core) on a die of
97 um by 97 um. The flow added 24 buffers for hold. The worst hold path at
fast is the release of the internal reset at a flop of the code (a removal check).

Notes
-----

- The same extracted SPEF serves both corners, because the platform has one
  set of extraction rules. The corners therefore differ in their cells only.
- ``signoff help closing`` warns that a conb_1 beside some cells breaks
  npc.2 in the GDS. The bench checks no GDS rule, so we ran the platform's
  KLayout deck once by hand on this run's GDS (a run-time copy set to one
  thread). It found no violation, so no placement padding is set. A change in
  placement can bring the rule back, and that deck is not part of the bench.
- The flow's own ``make lvs`` is not run.

To run the flow outside sign-off, use ``make flow``.
