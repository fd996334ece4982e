# naha-column

naha-column is a single-slope column converter on SKY130 for the image sensor
of a capsule or wearable medical camera. It takes a 3T pixel to an 8-bit code
with digital correlated double sampling (CDS). Its comparator is clocked and
built from sky130_fd_sc_hd two-input NAND cells on a 1.0 V rail, with
current-mode positive feedback onto the input gates' output nodes, so it
decides with the input common mode anywhere from 0 V to its supply at typical
and fast. The main figure is conversion error at every corner.

```
 photodiode + flash (bench)             ibias 0.5 uA, vrst 0.1 V, clk 2.5 MHz (bench)
        |                                        |
   pixel3t ---col---> coupling ---inp---> comparator ---q,qb---> level_shifter ---> inv ---> controller
   (vdd33)    |       (2 x 1 pF  ---inn--->  (NAND2 core, ck_late  (1.0 V to 1.8 V)          (SystemVerilog,
              |        MIM, clamp)    ^       feedback, vdd)                                 d_cosim)
   bias ------+ icol, floor           |          ^ vpb (n-wells), vnb (feedback p-well)        |
   (vdd33) ---- iramp ---> ramp_gen --+ ramp     |                                             |
           ---- vpb, vnb (replica junctions) ----+   clamp, ramp_rst, cmp_en <-- kit buffers <-+
                                                     row_sel, row_rst_n <-- row driver (bench)
```

The comparator, the level shifter and the coupling network are drawn in
Magic Tcl (`layout/`) and every column and comparator bench simulates their
extracted netlists. The pixel, bias block and ramp generator are schematics.

One row takes 370 steps of 400 ns. The signal level is converted first by a
32-step reset ramp, the pixel is reset, and the reset level is converted by a
288-step signal ramp. The code is the signal count minus the reset count,
clipped to 0 to 255. The LSB is 2 mV at the column line and full scale is
512 mV.

## Results

The table comes from CI's `signoff run signoff/column.toml`, in the
`.ci/run` of commit 7c1018f in a fresh clone beside a copy of the shared
folder (`CI=true`, an empty HOME). The comparator, level shifter and
coupling network are extracted, and the pixel, bias block and ramp
generator are schematics, so signoff labels the figures "schematic" because
the bias block is not drawn. Every figure is taken with 1 pF on the column
line, the pixel array's capacitance, which the conversion needs (datasheet,
operating conditions). ramp_bow comes from the ramp bench, with a 31 fF MIM
capacitor in place of the comparator's input, and the model note gives the
bow in the column's own load. inl is the model's, with its parameters from
block simulations at the same corner. A figure at a corner is the worst over
the row's points, "miss" is no correct decision within the 200 ns half
period, and "--" is a corner at which the row is not run. The datasheet
(doc/datasheet.rst) gives the same table with the netlist of each figure,
and its curves. Every row that is not met stands in signoff/pending with its
reason.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| function_typical | at least 1 | 1 | -- | -- | met |
| function | at least 1 | 1 | 0 | 1 | unmet, pending |
| code_error_typical | at most 1.5 LSB | 1.325 | -- | -- | met |
| code_error | at most 3 LSB | 1.325 | 8.378 | 0.545 | unmet, pending |
| resolution | at most 160 ns | 55.28 (cm_frac 0.5) | miss (cm_frac 0.5) | 12.05 (cm_frac 0.5) | unmet, pending |
| resolution_0v9 | at most 160 ns | -- | miss (cm_frac 0.25, vdd 0.9) | -- | printed |
| offset_change | at most 12 mV | -- | -- | -- | unmet, pending |
| offset_raw | reported mV | -- | -- | -- | printed |
| power | at most 20 uW | 6.586 | -- | -- | met |
| noise | at most 2.4 mV rms | 1.902 | -- | -- | met |
| inl | at most 1 LSB | 0.2058 | 5.129 | 0.1317 | unmet, pending |
| model_agreement | at most 1 LSB | 1 | -- | -- | met |
| controller_bench | at most 0 | 0 | -- | -- | met |
| controller_reset | at most 0 | 0 | -- | -- | met |
| flow_violations | at most 0 | 0 | -- | -- | met |
| flow_setup | at least 0 ns | 19.7 | -- | -- | met |
| flow_hold | at least 0 ns | 0.1196 | -- | -- | met |
| overload | at most 1.8 V | 1.275 | 1.109 | 1.458 | met |
| overload_ramp_side | at most 1.8 V | 0.6199 | 0.5545 | 0.7017 | met |
| overload_low | at least -0.3 V | -0.03448 | -0.01983 | -0.05004 | met |
| overload_code | at least 255 | 255 | 255 | 255 | met |
| resolution_low_cm | at most 160 ns | 53.9 (cm_frac 0.4) | miss (cm_frac 0.3) | 11.34 (cm_frac 0.4) | unmet, pending |
| droop_signal_1 | reported mV | -0.08665 | 0.2657 | 1.546 | printed |
| droop_reset_1 | reported mV | 0.113 | -0.169 | 5.948 | printed |
| droop_signal_2 | reported mV | -0.08694 | 0.2684 | 1.448 | printed |
| droop_reset_2 | reported mV | 0.08338 | 0.6338 | 16.39 | printed |
| droop_signal_3 | reported mV | -0.08759 | 0.2697 | 1.354 | printed |
| droop_reset_3 | reported mV | -0.09277 | 0.7333 | 26.26 | printed |
| ramp_bow | at most 0.25 LSB | 0.01091 | 0.009498 | 0.01656 | met |
| ramp_lsb | reported mV | 1.999 | 1.727 | 2.349 | printed |
| floor_share | at most 1 % | 0.136 | 0.04643 | 0.3797 | met |
| wells_nwell_bias | at most 0.5 V | 0.431 | 0.4796 | 0.3586 | met |
| wells_pwell_bias | at most 0.5 V | 0.2814 | 0.3564 | 0.1563 | met |
| wells_margin | at least -0.1 V | 0.2788 | 0.1075 | 0.5241 | met |
| wells_current | at most 5 uA | 0.07747 | 0.03351 | 0.2619 | met |
| wells_margin_0v9 | at least -0.1 V | 0.19 (vdd 0.9) | 0.0756 (vdd 0.9) | 0.3856 (vdd 0.9) | met |
| wells_current_0v9 | at most 5 uA | 0.06013 (vdd 0.9) | 0.02396 (vdd 0.9) | 0.2053 (vdd 0.9) | met |
| controller_after_reset | at most 0 | 0 | -- | -- | met |

The other configurations of that run: the comparator's ended `SIGNOFF OPEN`
(comparator_resolution 23.58, 98.02 and 9.48 ns at 0.75 vdd, met, but held
because its bench also holds the undrawn bias block, pixel and ramp_gen), and
the coupling network's and level shifter's `SIGNOFF PASS`. The column
configuration ended `SIGNOFF FAIL` on one item: signoff judges the planted
ramp-mirror fault only where the inl row passes without it, and inl misses at
slow. That fault now stands in signoff/pending (it moves inl at tt from 0.206
to 1.219 LSB), and every other failed item was on the pending list. The
controller's benches gave 0 mismatches over 1143 rows and 0 unknown outputs,
the flow 0 violations with 19.70 ns of setup and 0.12 ns of hold slack at the
slow and fast corners with a 5 % derate, and the stale-decision and floor
replica faults were caught.

At slow the middle of the range makes no decision within the half period,
which sets the slow conversion error and the model's INL at slow (design
failures note, resolution at slow). At 0.2 V the feedback gates' pull-down
is hundreds of times the input gates' pull-up when the late clock rises, so
the mismatch of the feedback units decides and most samples at slow decide
the same way whatever the input. This leaves the offset row unmeasured and
clips the reset count in 32 of 50 columns at slow (design failures note,
offset). In that run 16 of the 50 offset samples never changed their
decision at 0.2 V between about -156 mV and +135 mV, one made no decision,
and the 33 that tripped gave an offset change of -63 mV mean and 47 mV
sigma.

## Use

On a fresh machine with the tools below, the Python packages are installed
first, at the versions pinned in requirements.txt (numpy 2.4.6, pytest 9.2.0):

```
pip install -r requirements.txt
make conversion     # builds the netlists, layouts and controller, runs three conversions at typical, prints the codes
make test           # builds everything, runs pytest and `signoff run` on every configuration, prints signoff/pending
```

`make conversion` prints a table of the three codes, their ideal codes and
reset counts. It exits 0 whenever the conversions ran to their end, also
when a code misses its row, and non-zero only when a conversion did not run.
The column bench runs its three conversions as separate ngspice jobs, JOBS
at a time (default 3). With the drawn blocks extracted and the solver at
reltol 1e-4, one conversion took 1220 to 1403 s of CPU in the CI run
below (38 to 42 minutes of wall time a corner), where the machine was shared
with the other benches. The agreement bench's conversions at typical took
853 to 951 s when run with fewer benches beside them, so `make conversion`
takes roughly 15 to 25 minutes with JOBS=3.

Outside CI, `make crossings` runs the shortest bench of each block at the
crossings of the specification's ranges and writes the crossings record,
`make noise-scurve` the comparator's noise S-curve, `make reset-mismatch`
the reset count under mismatch (50 samples at slow), `make overload-idle` the
overload deck run on through a 1 ms idle at fast, `make flow` the controller
through the stock OpenROAD flow, `make controller-bench` the controller's
benches, and `make convergence-column`,
`-overload`, `-overload-ci`, `-resolution` and `-reset` the time-step studies.

`.ci/run` installs the apt and Python packages that it needs and calls
`make test`. In a fresh clone of commit 97618d8 beside a copy of the shared
folder, started with `CI=true` and an empty HOME on 8 cores, it ran for
4798 s (about 80 minutes, against an aim of 30) and exited 0. The column and
comparator configurations ended `SIGNOFF OPEN`, with every failed item on
signoff/pending, among them the planted ramp-mirror fault, which signoff
judges only where the inl row passes without it. The coupling network's and
level shifter's ended `SIGNOFF PASS`. Every figure of the table above came
out the same, to the digits printed, as in the run of commit 7c1018f. The
column configuration's rows took 4146 s of that run and its faults 366 s,
most of it the nine column conversions, the agreement bench's three, the 50
offset samples and the three overload runs.

The project needs these tools on the PATH: ngspice 45 with XSPICE and
d_cosim, xschem, Magic, Netgen, KLayout's Python module, Verilator, Icarus
Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME` (default /opt/orfs/flow), Python 3.11 with the packages of
requirements.txt (numpy, matplotlib for the datasheet's curves, pytest), and
`signoff`, the project's sign-off command. `signoff run` ends with a verdict
line, and only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN`
means that everything that failed stands in signoff/pending. The SKY130 kit
is read from `$PDK_ROOT/sky130A`.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics: pixel3t, bias, ramp_gen, coupling, comparator (typed out by comparator.py), level_shifter |
| spice/ | column.spice, the column above the leaves |
| layout/ | Magic Tcl scripts of the drawn blocks (level shifter, coupling network, comparator) and the picture script |
| rtl/ | controller and its d_cosim wrapper |
| flow/ | OpenROAD flow configuration, constraints and script for the controller |
| benches/ | ngspice decks |
| naha_column/ | Python measurements, records, the model and its benches, the datasheet's generator (product code) |
| tests/ | pytest cases, Icarus testbench, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits copy, the pending list, records/ for runs outside CI |
| doc/ | datasheet and its curves, design notes, design review, design failures, model, layout, convergence, crossings, records |
