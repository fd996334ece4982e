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
of commit 19fab8a) with the comparator, level shifter and coupling network
extracted and the pixel, bias block and ramp generator as schematics, which
signoff labels "schematic" because the bias block is not drawn. The model is
not built. Every row that is not met stands in signoff/pending.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_typical, three conversions | 1 | not measured (column bench stopped at 60 minutes) | tt | open |
| function, every corner | 1 | 1 at fast; tt and slow stopped at 60 minutes | fast | open |
| code_error_typical | at most 1.5 LSB | not measured | tt | open |
| code_error, every corner | at most 3 LSB | 0.90 LSB (codes 40, 145, 248) | fast | met at fast, open elsewhere |
| resolution, 0 V to vdd | at most 160 ns | 17.6, miss, miss, 23.6, 16.7 ns | tt, 0 to vdd | missed |
| resolution, 0 V to vdd | at most 160 ns | 66.5, miss, miss, 99.9, 60.1 ns | slow | missed |
| resolution, 0 V to vdd | at most 160 ns | 8.2, 9.0, 16.3, 9.4, 7.7 ns | fast | met |
| resolution_0v9 (stretch) | at most 160 ns | 124.4, miss, miss, 197.2, 113.5 ns | slow, 0.9 V | printed |
| resolution_low_cm (own), 0.30 to 0.40 vdd | at most 160 ns | miss at tt and slow; 9.7, 11.1 ns, miss at fast | | missed |
| offset_change, 50 samples | sigma at most 12 mV | not measured: 32 samples never trip at 0.2 V | slow | missed |
| power | at most 20 uW | not measured | tt | open |
| noise, .noise estimate with the S-curve's window | at most 2.4 mV rms | 1.90 mV rms | tt | met |
| ramp_bow (own) | at most 0.25 LSB | 0.017 LSB worst | fast | met |
| ramp_lsb (stretch) | reported | 2.00, 1.73, 2.35 mV | tt, slow, fast | |
| floor_share (own) | at most 1 % | 0.38 % worst | fast | met |
| wells_nwell_bias, wells_pwell_bias (own) | at most 0.5 V | 0.48 V, 0.36 V worst | slow | met |
| wells_margin (own), vpb - vnb | at least -0.1 V | 0.109 V worst | slow | met |
| wells_current (own) | at most 5 uA | 0.26 uA worst | fast | met |
| wells_margin_0v9, wells_current_0v9 (own) | -0.1 V, 5 uA | 0.076 V, 0.21 uA worst | 0.9 V | met |
| overload rows (own) | 1.8 V, -0.3 V, 255 | not measured (deck needs about 2.5 h of CPU) | | open |
| comparator_resolution (comparator configuration) | at most 160 ns | 23.6, 99.9, 9.4 ns at 0.75 vdd | tt, slow, fast | met, held open by the undrawn bias block |
| level shifter and coupling configurations | DRC, LVS, own rows | clean | | SIGNOFF PASS |
| inl, model_agreement, controller_bench, controller_reset, flow | | not built | | open |

"miss" is no correct decision within the 200 ns half period. The column
conversions were corrected by the solver setting (reltol 1e-4): on the
schematic with the default tolerance they had made wrong decisions at large
overdrive near 0.3 V (design failures note). The drawn comparator has a
systematic offset of more than 2 mV, whose cause is not found yet, and that
sets the resolution misses at typical and the offset row.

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
reltol 1e-4, one conversion took about 2430 s of CPU at the fast corner in
the CI run below, so `make conversion` takes about 45 minutes with JOBS=3.

Outside CI, `make crossings` runs the shortest bench of each block at the
crossings of the specification's ranges and writes the crossings record,
`make noise-scurve` the comparator's noise S-curve, `make reset-mismatch`
the reset count under mismatch (not run yet), `make overload-idle` the
overload deck run on through a 1 ms idle at fast, and `make convergence-column`,
`-overload`, `-overload-ci`, `-resolution` and `-reset` the time-step studies.

`.ci/run` installs the apt and Python packages that it needs and calls
`make test`. In a fresh clone with an empty HOME on 8 cores the run of commit 19fab8a took
about 95 minutes (00:02 to 01:37) and ended with `SIGNOFF FAIL` for the column
configuration, because two rows (function_typical and power) were not on the
pending list when the column bench stopped at its 60 minutes at tt; the list
was then completed with them. The comparator configuration ended `SIGNOFF OPEN`,
the level shifter and coupling network `SIGNOFF PASS`. During that run the
column conversions were given a higher scheduling priority than the other
benches so that they could finish, and the fast corner's did (3584 s).

The project needs these tools on the PATH: ngspice 45 with XSPICE and
d_cosim, xschem, Magic, Netgen, KLayout's Python module, Verilator, Icarus
Verilog, Yosys, Python 3.11 with the packages of requirements.txt, and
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
| benches/ | ngspice decks |
| naha_column/ | Python measurements and records (product code) |
| tests/ | pytest cases, Icarus testbench, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits copy, the pending list, records/ for runs outside CI |
| doc/ | design notes, design review, design failures, layout, convergence, crossings |
