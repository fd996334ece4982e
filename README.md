# naha-column

naha-column is a single-slope column converter on SKY130 for the image sensor
of a capsule or wearable medical camera. It takes a 3T pixel to an 8-bit code
with digital correlated double sampling (CDS). Its comparator is clocked and
built from sky130_fd_sc_hd two-input NAND cells on a 1.0 V rail, with
current-mode positive feedback onto the input gates' output nodes, so it keeps
working with the input common mode anywhere from 0 V to its supply. The main
figure is conversion error at every corner.

```
 photodiode + flash (bench)             ibias 0.5 uA, vrst 0.1 V, clk 2.5 MHz (bench)
        |                                        |
   pixel3t ---col---> coupling ---inp---> comparator ---q,qb---> level_shifter ---> inv ---> controller
   (vdd33)    |       (2 x 1 pF  ---inn--->  (NAND2 core,         (1.0 V to 1.8 V)          (SystemVerilog,
              |        MIM, clamp)    ^       vdd, n-well on vpb)                            d_cosim)
   bias ------+ icol, floor           |                                                        |
   (vdd33) ---- iramp ---> ramp_gen --+ ramp     clamp, ramp_rst, cmp_en <--- kit buffers <----+
           ---- vpb ---> comparator n-well       row_sel, row_rst_n <--- row driver (bench) <--+
```

One row takes 370 steps of 400 ns. The signal level is converted first by a
32-step reset ramp, the pixel is reset, and the reset level is converted by a
288-step signal ramp. The code is the signal count minus the reset count,
clipped to 0 to 255. The LSB is 2 mV at the column line and full scale is
512 mV.

## Results

All figures in the table come from CI's `signoff run signoff/column.toml`
(the run that `.ci/run` makes), on the schematic with estimated wire loads,
and the model is not built. The column configuration now names the drawn
comparator, level shifter and coupling network, so its benches simulate them
extracted. The table has not been measured that way yet. The blocks' own
figures on their extracted layouts are in the layout note.

The late-clock comparator with its readers on vpb (before the present
readers on a vdd n-well) and vrst at 0.1 V were run on the column bench at
typical, on the schematic, with a 2 ns step ceiling (`signoff sim column`,
tt, levels 1 and 2, with level 3 rerun by the column's convergence study on
the same corner files):

| Level | Flash | Reset count | Code | Ideal code | Error | Droop to reset-ramp crossing | Droop to signal-ramp crossing |
|---|---|---|---|---|---|---|---|
| 1 | 0.4 nA | 15 | 38 | 36.38 | 1.62 LSB | -0.140 mV | 0.058 mV |
| 2 | 1.9 nA | 11 | 99 | 139.16 | 40.16 LSB | -0.144 mV | 0.106 mV |
| 3 | 3.4 nA | 11 | 155 | 238.51 | 83.51 LSB | -0.144 mV | 0.164 mV |

function_typical read 1, code_error_typical 83.5 LSB, the LSB 2.03 mV and
power 6.87 uW. Levels 2 and 3 made wrong decisions with large overdrive at
0.29 to 0.49 V common mode (see the design failures note). On the present
comparator, level 2 alone gave code 89 against an ideal of 139.2, with wrong
decisions at 0.33 to 0.39 V. A negative droop is a rise of the column line.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_typical, three conversions | 1 | 1 (codes 37, 135, 232) | tt | met |
| function, every corner | 1 | 1, 0, 1 | tt, slow, fast | missed at slow |
| code_error_typical | at most 1.5 LSB | 4.0 LSB | tt | missed |
| code_error, every corner | at most 3 LSB | 4.0, 29.5, 14.9 LSB | tt, slow, fast | missed |
| lsb_mv, column bench | reported | 2.03, 1.76, 2.38 mV | tt, slow, fast | |
| resolution, 0 V to vdd | at most 160 ns | 59.3 ns worst | tt | met |
| resolution, 0 V to vdd | at most 160 ns | 20.3 and 36.9 ns at 0 and 0.75 vdd, none at 0.25, 0.5 and 1.0 vdd | slow | missed |
| resolution, 0 V to vdd | at most 160 ns | 5.9 ns worst | fast | met |
| resolution_0v9 (stretch) | at most 160 ns | none at 0.25, 0.5 and 1.0 vdd | slow, 0.9 V | missed |
| resolution_low_cm (own), 0.30 to 0.40 vdd | at most 160 ns | wrong sign, none, 4.6 ns | tt, slow, fast | missed |
| offset_change, 50 samples | sigma at most 12 mV | not measured, no valid crossing at 0.2 V | slow | missed |
| offset_raw (stretch) | reported | not measured | slow | |
| power | at most 20 uW | 4.83 uW | tt | met |
| noise, .noise estimate | at most 2.4 mV rms | 1.76 mV rms | tt | met |
| ramp_bow (own) | at most 0.25 LSB | 0.017 LSB worst | fast | met |
| floor_share (own) | at most 1 % | 0.38 % worst | fast | met |
| overload (own), inp highest | at most 1.8 V | 1.69, 1.52, 1.88 V | tt, slow, fast | missed at fast |
| overload_ramp_side (own), inn highest | at most 1.8 V | 1.14 V worst | fast | met |
| overload_low (own), lowest input | at least -0.3 V | 0.0 V worst | slow | met |
| overload_code (own) | 255 | 255, 194, 255 | tt, slow, fast | missed at slow |
| inl, model_agreement | 1 LSB | model not built | | open |
| controller_bench, controller_reset, flow | 0 | not built | | open |

Known faults, each listed in signoff/pending with its figure:

- With the first comparator, decisions were wrong at low common mode,
  below about 0.45 V at typical, and missing at slow between about 0.2 V and
  0.6 V or at 1.0 V. The reset level vrst is now 0.1 V, so conversions cross
  between about 0.1 V and 0.7 V. With the late-clock comparator (readers on
  vpb) the column still made wrong decisions at typical between about
  0.29 V and 0.49 V.
- The Python model and the controller's self-checking bench and flow are
  not built yet.

## Use

On a fresh machine with the tools below, the Python packages are installed
first, at the versions pinned in requirements.txt (numpy 2.4.6, pytest 9.2.0):

```
pip install -r requirements.txt
make conversion     # builds the netlists and the controller, runs three conversions at typical, prints the codes
make test           # builds everything, runs pytest and `signoff run` on every configuration, prints signoff/pending
make convergence    # time-step convergence studies of the column, overload and resolution benches at typical
```

`make conversion` prints a table of the three codes, their ideal codes and
reset counts. It exits 0 whenever the conversions ran to their end, also
when a code misses its row, and non-zero only when a conversion did not run.
The column bench runs its three conversions as separate ngspice jobs, JOBS
at a time (default 3). One conversion takes 1390 s to 1600 s of CPU at
typical with the 2 ns step ceiling (signoff sim column, tt), so
`make conversion` takes about 27 minutes with JOBS=3 and about 55 minutes
with JOBS=2, a core to each job.

`.ci/run` installs the Python packages of requirements.txt and calls
`make test`. In a fresh clone with an empty HOME on 8 cores it took 1650 s
(27.5 minutes) and ended with `SIGNOFF OPEN`: everything that fails stands in
signoff/pending.

The project needs these tools on the PATH: ngspice 45 with XSPICE and
d_cosim, xschem, Magic, Verilator, Icarus Verilog, Python 3.11 with the
packages of requirements.txt, and `signoff`, the project's sign-off command. `signoff run` ends with
a verdict line, and only `SIGNOFF PASS` on its last line is signed off.
`SIGNOFF OPEN` means that everything that failed stands in signoff/pending.
The SKY130 kit is read from `$PDK_ROOT/sky130A`.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics: pixel3t, bias, ramp_gen, coupling, comparator, level_shifter |
| spice/ | column.spice, the column above the leaves |
| layout/ | Magic Tcl scripts of the drawn blocks (level shifter, coupling network, comparator) and the picture script |
| rtl/ | controller and its d_cosim wrapper |
| benches/ | ngspice decks |
| naha_column/ | Python measurements (product code) |
| tests/ | pytest cases, Icarus testbench, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits copy, the pending list |
| doc/ | design notes, design review, design failures |
