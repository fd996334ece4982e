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

The figures come from CI's `signoff run signoff/column.toml` (the `.ci/run`
of commit 55dc3c0) with the comparator, level shifter and coupling network
extracted and the pixel, bias block and ramp generator as schematics, which
signoff labels "schematic" because the bias block is not drawn. The model is
not built. Every row that is not met stands in signoff/pending.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_typical, three conversions | 1 | 1 (codes 38, 145, 248) | tt | met |
| function, every corner | 1 | 1 at tt and fast; 0 at slow (level 3 reads 255) | slow | missed |
| code_error_typical | at most 1.5 LSB | 1.32 LSB (ideal 38.1, 145.5, 249.3) | tt | met |
| code_error, every corner | at most 3 LSB | 1.32, 8.38, 0.54 LSB (slow codes 37, 151, 255 against 37.2, 143.4, 246.6) | tt, slow, fast | missed at slow |
| resolution, 0 V to vdd | at most 160 ns | 19.5, 25.6, 60.6, 24.5, 16.4 ns | tt, 0 to vdd | met |
| resolution, 0 V to vdd | at most 160 ns | 73.6, 139.1, miss, 104.4, 60.1 ns | slow | missed at 0.5 vdd |
| resolution, 0 V to vdd | at most 160 ns | 9.0, 9.5, 12.3, 9.7, 7.6 ns | fast | met |
| resolution_0v9 (stretch) | at most 160 ns | 137.9, miss, miss, miss, 113.4 ns | slow, 0.9 V | printed |
| resolution_low_cm (own), 0.30 to 0.40 vdd | at most 160 ns | 32.4, 43.3, 58.8 ns at tt; 9.9, 10.6, 11.5 ns at fast; miss at slow | | missed at slow |
| offset_change, 50 samples | sigma at most 12 mV | not computed: 16 samples never change their decision at 0.2 V; the 33 others give a change of -63 mV mean, 48 mV sigma | slow | missed |
| power | at most 20 uW | 6.59 uW | tt | met |
| noise, .noise estimate with the S-curve's window | at most 2.4 mV rms | 1.90 mV rms | tt | met |
| overload, overload_ramp_side (own), one overexposed pixel, row and 19 us of idle | at most 1.8 V | 1.458 V, 0.702 V worst | fast | met |
| overload_low (own) | at least -0.3 V | -0.050 V worst | fast | met |
| overload_code (own) | 255 | 255 at every corner | | met |
| ramp_bow (own) | at most 0.25 LSB | 0.017 LSB worst | fast | met |
| floor_share (own) | at most 1 % | 0.38 % worst | fast | met |
| wells_nwell_bias, wells_pwell_bias (own) | at most 0.5 V | 0.48 V, 0.36 V worst | slow | met |
| wells_margin (own), vpb - vnb | at least -0.1 V | 0.108 V worst | slow | met |
| wells_current (own) | at most 5 uA | 0.26 uA worst | fast | met |
| wells_margin_0v9, wells_current_0v9 (own) | -0.1 V, 5 uA | 0.076 V, 0.21 uA worst | 0.9 V | met |
| comparator_resolution (comparator configuration) | at most 160 ns | 24.5, 104.4, 9.6 ns at 0.75 vdd | tt, slow, fast | met, held open by the undrawn bias block |
| level shifter and coupling configurations | DRC, LVS, own rows | clean | | SIGNOFF PASS |
| inl, model_agreement, controller_bench, controller_reset, flow | | not built | | open |

"miss" is no correct decision within the 200 ns half period. At typical
and low common mode the comparator decides while x and y fall together
after the late clock rises, so the drawing balances the capacitance of x
and y to 0.01 fF, and the late clock's driver is a small gate so that its
edge does not lift x and y above vdd through the wiring (design failures
note, extracted comparator). At slow the middle of the range still makes
no decision within the half period, which sets the slow conversion error,
and at slow and 0.2 V many mismatch samples decide the same way whatever
the input, which leaves the offset row unmeasured.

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
reltol 1e-4, one conversion took about 2100 to 2260 s of CPU in the CI run
below, where the machine was shared with the other benches; unloaded it
takes about half of that, so `make conversion` takes roughly 20 to 40
minutes with JOBS=3.

Outside CI, `make crossings` runs the shortest bench of each block at the
crossings of the specification's ranges and writes the crossings record,
`make noise-scurve` the comparator's noise S-curve, `make reset-mismatch`
the reset count under mismatch (50 samples at slow), `make overload-idle` the
overload deck run on through a 1 ms idle at fast, `make flow` the controller
through the stock OpenROAD flow, `make controller-bench` the controller's
benches, and `make convergence-column`,
`-overload`, `-overload-ci`, `-resolution` and `-reset` the time-step studies.

`.ci/run` installs the apt and Python packages that it needs and calls
`make test`. In a fresh clone beside a copy of the shared folder, started
with `env -i` (PATH, PDK_ROOT, an empty HOME) on 8 cores and without
`CI=true`, the run of commit 55dc3c0 took 7174 s (about two
hours, against an aim of 30 minutes) and exited 0: the column and comparator
configurations ended `SIGNOFF OPEN`, with everything that failed on the
pending list, and the level shifter and coupling network `SIGNOFF PASS`.
Most of the time goes to the nine column conversions (about 64 minutes of
wall time side by side), the 50 offset samples and the three overload runs.
After that run only signoff/pending's reasons and this file changed.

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
