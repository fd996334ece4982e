Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.
Attempts at a limit that is still missed are recorded here too.

Pixel and bias
--------------

- A 1/0.5 follower with a 2/0.5 select made the select a second follower
  (dark level 2.10 V, gain 0.39 at typical). The PMOS reset puts the
  follower's gate at the select's gate level. Fixed with a 1/1 follower and a
  4/0.5 select (gain 0.82).
- A single W 8 um NMOS diode against W 2 um outputs moved the mirror ratio by
  9 % over corners, because the kit's threshold shift depends on width. The
  mirror is now built from equal 2/6 units (about 3 %).
- A floor replica of the floor device's own size put the floor at 0.86 to
  0.90 V, drawing 22 to 76 nA at a 1.0 V column. The replica is now 1/0.5 and
  the floor device 0.42/1. This slip is kept as a planted fault.
- An nf=5 PMOS diode came out 33 % weaker than five nf=1 devices. The units
  are separate instances.
- Devices with nrd = nrs = 0 gave 138 conductance warnings a noise run. They
  now carry 0.29/W.

Ramp generator
--------------

- A cascode biased from two stacked pfet_01v8 diodes left no headroom. At
  slow the ramp current fell to 0.3 nA, since each diode needs 0.86 to 0.93 V.
  The cascode gate is now on vss.
- The bow read 0.26 LSB because of 0.55 mV of reset-switch charge injection at
  the release. The end-point line now starts one step after the release.

Benches
-------

- The photodiode was written as a diode element, but the kit defines
  sky130_fd_pr__diode_pw2nd_05v5 as a subcircuit, and ngspice stopped with
  "could not find a valid modelname". It is now an X instance with area and
  perim.
- The kit's diode model stops a run ("timestep too small") once pd is
  forward-biased by 0.1 V. The overload flash is held to 60 fC, three times
  full scale, and every bench checks that its run reached the end.
- A truncated pixel run still printed plausible numbers. The benches now
  print a failing value when the run ends early.
- The column's kit buffers and inverter were wired with the output as the
  second pin, where the kit's subcircuits read A VGND VNB VPB VPWR X. The
  outputs sat at 0.49 V and the
  column drew 117 mW. Fixed in column.spice.
- The first resolution deck driven through the pixel's follower and
  ramp_gen turned slow, cm = vdd from 60.1 ns into a miss (``signoff sim
  signoff/column.toml resolution --corner slow``, schematic pixel and
  ramp_gen, extracted comparator). The pixel's reset release lifted the
  column by about 6 mV after the clamp had settled, and at cm = vdd the
  clamp NMOS had too little gate drive to take it out, so the comparator
  saw +5.2 mV where -2 mV was wanted. The deck now trims its drive to the
  wanted difference of inp - inn at each evaluating edge with the
  comparator idle, and the same point reads 59.74 ns (comparator note,
  resolution through the column's drives).

Noise
-----

- The select nfet_g5v0d10v5 gave negative noise when it carried no current.
  Its part is replaced by 4kTR of its on-resistance, and the deck fails if its
  noise turns negative.
- The .noise integral of the reset read 0.40 mV against 0.43 mV from kT/C.
  Both reset parts now use kT/C, with C from an ac analysis.
- The noise estimate took the comparator to integrate for 10 ns. A
  transient S-curve at 0.1 V and typical gives 1.5 ns (front-end note), and
  with it the estimate read 4.99 mV against the 2.4 mV row. The deck still
  took the comparator at 0.5 V and 1.0 V, the crossings of vrst at 0.5 V,
  where the input gates' density is highest. At the present crossings
  (0.1 V, 0.35 V and 0.7 V) it reads 1.90 mV. The window is known only at
  0.1 V (1.63 ns on the present comparator).
- The S-curve bench at a 1 ns step ceiling gave noiseless decisions at
  0.1 V and typical that changed sign at random from -4 mV to +4 mV, with
  and without a preset low decision before each. At 0.1 ns they change sign
  once, between -2 mV and 0 mV. The bench runs at 0.1 ns.
- The mid-scale S-curve could not have resolved its noise with the bench's
  fixed levels. At 0.35 V one half's density is 3.36e-15 V^2/Hz, eleven
  times that at 0.1 V, so the noise there is about 1.3 mV, while eleven
  levels 0.12 mV apart span only 0.6 mV either side. A run with one decision
  a level fitted its trip outside the levels. The levels are now spaced by
  half the sigma that the .noise density gives for a 1.53 ns window.
- Halving the S-curve's period to halve its run time failed at 0.35 V: q
  and qb had not split at the read, 43 ns after the clock's fall, in the
  first noiseless pass. A noiseless pass with x and y saved showed decisions
  at 0.35 V taking 40 to 54 ns from the fall at 2.3 mV and less (33 ns with
  the 20 mV preset). The period stays 200 ns.
- At 0.35 V the S-curve is wider than its noise sources can make it (2.2 mV
  fitted, 1.52 mV at most), and at 3.3 mV above the trip three of seven
  decisions were low. Either the comparator integrates for less than the
  sources' 0.97 ns step there, or it makes wrong decisions that the noise
  does not explain, such as the small wrong-way split at the ck_late edge
  near 0.3 V (column entries below). Not found yet, and listed. The next run
  should save x, y and ck_late in the noisy pass and shorten the source's
  step.
- Noise sources stepping every 0.2 ns and 0.5 ns stopped the transient at
  2 ns ("timestep too small"), where a noise breakpoint fell a rounding
  error away from the corner of the clock's edge. The step is now 0.9713 ns,
  off the clock's nanosecond grid.
- A ``.save`` line of named vectors made ngspice skip the .noise analysis
  ("no data saved for Noise analysis"). The S-curve deck saves its vectors
  with ``save`` in the control block, after the .noise analysis.
- The noise deck's comparator part was a hand copy of one input half, with
  a feedback count that had to be kept in step with the generator. It now
  instantiates the schematic's comparator and holds ``ck``, ``ck_late`` and
  ``y`` from outside. Its DC sweep then took 4.8 minutes at 1 mV steps,
  because every point needs gmin stepping, so it steps by 10 mV.

Controller
----------

- vlnggen built no controller.so from .sv sources: it recognises only .v
  names and wrote a hidden file. The Makefile links the sources under .v
  names, passes -sv, and checks that the library exists, because ngspice exits
  0 when the build fails.
- Icarus 13 reported unknown outputs that were not there: $isunknown returned
  1 for a concatenation of known bits. The testbench compares a reduction XOR
  with 1'bx instead.
- Icarus 13 rejected an enum assigned from a ternary and a constant bit-select
  inside always_comb. Both were rewritten.
- The smoke deck started with the ramp at 2500 V. d_cosim outputs start at 0,
  so ramp_rst was low and 2.5 nA flowed into the open reset switch at the
  operating point. The deck sets .ic v(ramp)=0, and the column benches keep
  rst_n low over the first clock edges.

Coupling network layout
-----------------------

- The first layout placed all eight MIM units the same way round in the row
  A B B A B A A B. The centroids matched, but each unit's top-plate and
  bottom-plate contacts sit off centre, so C1 and C2 met their neighbours
  and buses differently. Extracted, the column side coupled 2.0 fF into
  inn against 1.6 fF from the ramp into inp, and the differential gains
  differed by 0.060 % at typical (0.054 % at slow). The B units are now
  turned through 180 degrees and both top-plate buses run equally far past
  each end of the row, so the array is point symmetric about its centre
  and the difference is 0.0007 %.

Comparator layout
-----------------

- The metal4 risers of ``xb``, ``yb``, ``xhighb`` and ``yhighb`` were first
  placed in the half opposite their drivers. Each net's piece of track t0 or
  t3 in row 1 then ran across the block from the driver to its riser, over
  the track of ``ck_late``, and LVS found ``ck_late`` joined with ``xb`` and
  ``yb`` (45 PMOS in the schematic against 42 in the layout). The risers now
  sit in the drivers' own halves.
- A track piece with one pin and one riser at the same place was 0.4 um by
  0.34 um, under the 0.24 um2 metal3 minimum area (met3.6, four places).
  Such pieces are now stretched to 0.72 um.
- ``same`` first crossed the block on a full-length track t3 in row 2,
  which lay beside ``x`` alone. Extracted, ``x`` carried 51.6 fF and ``y``
  49.7 fF. Running ``same`` on the low metal1 line of row 1 instead shorted
  it to ``vnb`` at the centre tap column, whose p-tap contact sits at the
  same height (LVS). ``same`` now also crosses on t3 of row 1, beside ``y``,
  and the two nodes differ by 0.6 fF.
- The first reader pockets had their n-well ring 2 um wide inside the deep
  n-well's edge, where the feedback rows' ring is 1.3 um inside and 0.7 um
  outside. The ring covered the pocket's tap columns and the readers'
  NMOS, and DRC found 13 kinds of error (diff/tap.9, poly.7 and others) and
  LVS 6 PMOS too few. The pocket ring now has the same placing as the other.
- With the readers in the pockets, ``x`` carried 60.1 fF and ``y`` 57.8 fF,
  because ``same`` coupled 7.7 fF into ``x`` and 5.0 fF into ``y``. The
  tracks of ``x`` and ``y`` had equal lengths but not equal places: in row
  1 the track of ``x`` reached the right-hand pocket and that of ``y`` the
  left-hand one, so ``y`` ran beside ``same`` over 37 um of row 1 where
  ``x`` ran beside it over 57 um of row 2. Both tracks of a row, and both
  tracks of ``same``, now cover the same stretch about the centre
  (64.5 fF against 64.3 fF).

Comparator
----------

Figures in this section and the next two come from ``signoff sim`` runs of
the resolution, offset, noise, column and overload benches, or from short
ngspice runs of the same decks with more nodes saved, all on the schematic
with nominal devices, unless a line says otherwise.

- The done detector was first fed by the set-reset latch straight from x and
  y. The latch gate whose output rises couples back into its own input, so
  each decision leaned towards the last one by more than 20 mV at 0.5 V common
  mode (typical). The latch now sits behind two inverting stages on each side.
- With the input on B, the bottom of the NAND2 stack, the node between the two
  devices kept the last decision through the reset at low common mode. At
  0.25 V the comparator gave the previous answer for inputs 20 mV the other
  way (typical). The input is now on A and the clock at the bottom, where the
  node is discharged in every evaluation.
- With eight input and eight feedback units, x and y both fell to 0.06 V at
  1.0 V common mode and never split (typical), because the input NMOS outran
  the hvt feedback PMOS. Twelve feedback units still failed and sixteen passed
  at typical. At slow, 1.0 V needed six times as many feedback units as input
  units (48 against 8, or 24 against 4), and eight against 48 made a 5 us
  bench run take more than 7 minutes.
- Four input and 24 feedback units put the comparator's share of the noise
  estimate at 3.05 mV and the total at 3.11 mV against 2.4 mV (typical). Six
  input and twelve feedback units give 1.66 mV and 1.76 mV, and still decide
  at 1.0 V common mode at typical, so the design uses them. At slow 1.0 V
  they fail, with the rest of slow below.
- At low common mode the comparator decided the wrong way round. At typical
  and 0.3 V, 32 mV of the right sign gave the wrong answer in every reset
  ramp of the column, and the reset count read 0. We first took the cause to
  be the input NMOS's gate capacitance and raised vrst to 0.5 V, which only
  moved the conversions away from the fault. Runs with more nodes saved then
  found it: the ck edge lifts x and y about 58 mV above vdd, the input PMOS
  conduct backwards into vdd while they are there, the lower input harder,
  and the feedback gates, switched on by the same edge, amplify that. The
  feedback gates now run on the late clock ck_late, and typical decides
  right from 0 V to vdd (comparator note, resolution table).
- With the gates that read x and y on ``vpb``, at slow and cm = vdd the
  winning node stopped at 0.38 V, six input stacks fully on against the
  feedback PMOS, and B2 read it as low, so q and qb were both high. The
  readers now sit on a vdd n-well, where their weaker PMOS put their
  threshold below that level, and q comes right in 29 ns.
- At the crossings sf at 0 C and at 70 C (0.95 V), cm = vdd gives no
  decision. A run with the inner nodes saved shows the input stacks pulling
  x and y to 0.08 V within 5 ns of ck, before ck_late rises, and both stay
  near 0.03 V. At DC, with one node at ground, the other reaches only 0.05 V
  against six input stacks with 16 feedback units (0.08, 0.11 and 0.22 V
  with 24, 32 and 48), where ss at 0 C gives 0.42 V. At that skew the kit's
  NAND2 NMOS outrun its hvt PMOS by far more than the feedback count can
  make up, so no count serves both this case and the slow corner's middle.
  Listed.
- At the sf crossing at 0 C and 0.95 V the wells drew 7.6 uA against the
  5 uA row (``make crossings``, schematic), where the slow corner drew
  3.7 uA. The schematic's cells carry no junction areas (design review,
  case H5), and the run was not repeated on the extracted comparator, whose
  well current at the sign-off corners is at most 0.26 uA (CI run). Listed.
- The first offset deck ended 0.4 us after its second sweep, before the
  evaluation that closes the sweep, and every sample failed with "the table
  ends inside a sweep". The deck now runs 1.2 us past it.
- Raising vrst to 0.5 V lifts every coupled input by 0.2 V. With an
  overexposed pixel at fast the column-side input now reaches 1.88 V, over
  the 1.8 V rating, where it was about 1.68 V. Not mended yet, and listed.
- With a 20 ns ceiling on the time step, ngspice stepped across the
  comparator's regeneration and the column's decisions came out at random,
  31 LSB wrong. A 5 ns ceiling still gave wrong decisions, 2 ns gave the
  expected reset count of 16. The column deck sets 2 ns. The overload deck
  with 2 ns did not finish in 20 minutes, so it keeps 20 ns, and its figures
  are voltage extremes and a code whose signal ramp has large overdrive.

Column conversions on the late-clock comparator
-----------------------------------------------

Figures here come from ``signoff sim column`` at typical (levels 1 and 2)
and from the convergence study's rerun of level 3 on the same corner files,
all with a 2 ns step ceiling and vrst at 0.1 V, on the schematic. The
comparator was the late-clock design with its readers on vpb and an 8 um
delay capacitor (attempt 5 under resolution at slow), so the runs must be
repeated on the present design.

- The codes were 38, 99 and 155 against ideals of 36.4, 139.2 and 238.5, an
  error of 83.5 LSB. Levels 2 and 3 made wrong decisions with up to 178 mV
  of overdrive: in the signal ramp of level 2 at 0.29 to 0.43 V common mode
  (14 decisions over 5 mV wrong) and once in that of level 3 at 0.49 V,
  which stopped its count at 166. Both also took the reset ramp's count 11
  the wrong way at 9.7 mV, where level 1 did not, so their reset counts read
  11 against 15 for level 1.
- The floating inputs keep their charge: inp - col and inn - ramp move by
  at most 7 uV from one evaluation to the next. With a 20 ns ceiling level 2
  gave other wrong decisions (18, code 91), so the decisions are not set by
  the time step alone. The resolution bench decides correctly at 0.25 and
  0.35 of vdd (16.8 ns and 25.7 ns, typical), with 2 mV and 20 mV inputs.
  The cause is not found yet. The column differs from the resolution bench
  in its large overdrive and in the bias block, whose floor input is the
  live column line, so the well biases may move with the level. The next run
  should save vpb and vnb in the column deck.
- On the present comparator (readers on a vdd n-well, 4 um delay capacitor),
  schematic, level 2 alone at typical and 2 ns (the column study's rerun,
  on netlists from the present schematics), the reset count read 15 and
  the code 89 against an ideal of 139.2. The signal ramp made 47 wrong
  decisions over 5 mV at 0.33 to 0.39 V common mode, with up to 102 mV of
  overdrive. The fault is still there.
- The cause was then found with a run of level 2 on the present comparator
  with its inner nodes saved (2 ns, default tolerances, typical). The well
  biases held still (vpb 0.574 V, vnb 0.281 V at every evaluation). In each
  wrong decision x and y were already split the wrong way, by up to 46 mV,
  when ck_late reached vdd, and the inputs could not turn them. The split
  follows the input: the ck_late edge kicks x and y above vdd through the
  feedback gates, the input PMOS drain that overshoot unequally, and the
  feedback, switched on by the same edge, amplifies the difference. A deck
  of the comparator alone, with 1 pF coupling and three input pairs
  (0.377 V against 0.274 V and 0.330 V, 0.30 V against 0.20 V), decided
  right in every evaluation at 0.1 ns and 0.05 ns (a wrong-way split of
  3.5 mV that the inputs overcome) but wrong at least once at 1 ns, 0.5 ns
  and 0.2 ns with default tolerances, and at 2 ns for the first pair, while
  reltol 1e-4 at 2 ns and at 0.1 ns decided right in every evaluation. The wrong decisions are therefore a solver error on a
  small wrong-way split. The column deck now runs at reltol 1e-4 with its
  2 ns ceiling (convergence note). The small wrong-way split itself is real
  and leaves less margin at large overdrive near 0.3 V.
- The overload deck's 20 ns step read the column-side peak 2.7 mV low
  against a 1 ns run (first 50 us, typical). It now runs at the 2 ns
  ceiling, where the extremes agree within 0.1 mV, but a run to 1160 us
  then needed about 2.5 hours of CPU, and CI stopped it before its rows
  were measured. The deck in CI now stops 20 us after the overexposed row
  (about 45 minutes of CPU a corner at reltol 1e-4), and the 1 ms idle is
  a recorded run at fast (overload idle record).

Extracted comparator
--------------------

Figures here come from the CI run of ``signoff run signoff/column.toml``
with the comparator, level shifter and coupling network extracted.

- At typical the resolution bench missed the rising decision (inp 2 mV
  above inn) at 0.25 and 0.5 of vdd, while the falling one came in 24 and
  43 ns. The schematic decided both ways there (12.6 and 26.8 ns). A rerun
  of the 0.25 vdd deck with x and y saved showed x and y held at vdd until
  ``ck_late`` rose, then falling together by about 450 mV in 1.5 ns, with x
  left 2.5 mV above y, the wrong way. Copies of the extracted netlist then
  isolated the cause. With every wiring capacitor of the comparator
  removed, the decision was right (12.6 ns). With the junction areas
  removed, or the capacitors to ``same`` and ``vpb`` matched to their
  mirror images, it stayed wrong. With the mirrored capacitors of x and y
  set to their means, or 0.23 fF added from y to vss, it came right
  (24.7 ns). So the cause was a 0.23 fF (0.4 %) excess of wiring
  capacitance on x: x fell more slowly than y in the common-mode fall, by
  more than the 2 mV input could outweigh. Most of it (0.27 fF) came from
  ``ck``, whose metal1 line and stubs in the input row lay under the track
  of x and not of y. ``ck`` now runs on the low line in the left half of
  that row and on a line mirrored about the middle of the x and y tracks in
  the right half, and the dummy unit at that end has its inputs on vss so
  that its ties leave the upper line free. That left x 0.058 fF heavier
  and 0.5 vdd still missed (48.5 ns falling, no rising decision), while the
  same deck with 0.058 fF added to y decided in 63.8 ns. The remainder
  comes from the readers' outputs, which land on track t0 of row 1 beside
  x, and y's track in the input row now runs on 0.37 um past x's, which
  leaves 0.009 fF between them. The comparator decides at 2 mV only while
  x and y match to about 0.1 %, because at typical and low common mode the
  whole decision is taken during that fall; the offset row, which samples
  device mismatch only, does not see wiring mismatch of this kind.
- At slow (ss, 0.95 V, 0 C) the extracted comparator decided the wrong way
  round at 0.25 vdd, for the 20 mV presets as well as at 2 mV, and at 0.5
  vdd it made no correct decision; the schematic decides at 0.25 vdd in
  71.9 ns. The offset bench at slow and 0.2 V found trips near +120 mV or
  none within its span, for the same reason. With x and y saved (resolution
  deck, slow, 0.25 vdd, after the x and y balance above), x and y sit at vdd
  until ``ck_late`` rises about 16 ns after ``ck``, then fall together, and
  for inp 19.5 mV below inn x ends 7 mV below y at once and regenerates
  that way. The schematic's deck shows the same wrong-way step, 5 mV, which
  the input gates then reverse within 5 ns (69.6 ns to a right decision).
  Copies of the extracted netlist, each run at slow and 0.25 vdd: with every
  wiring capacitor removed, right (69.6 ns); with those on x and y removed,
  right (103.6 ns); with all others removed, or the x-y capacitor alone, or
  those from x and y to the supplies, or to inp and inn, wrong; with only
  the two from ``ck_late`` to x and y removed (9.9 fF each), right
  (147.9 ns). The rising edge of ``ck_late`` lifts x and y above vdd through
  that wiring, and while they are above vdd the input gates' PMOS conduct
  backwards, the one with the lower input harder, which is the first cut's
  wrong-sign mechanism (comparator note) made larger by the drawing. Not
  mended yet. The 9.9 fF comes from ``ck_late``'s track beside x in row 1
  and beside y in row 2, its stubs across those tracks and the cells
  themselves, so moving tracks removes only part of it. A matched
  capacitance from ``lateb``, which falls as ``ck_late`` rises, onto x and
  y was tried as two ideal 9.9 fF capacitors in a copy of the extracted
  netlist, and at slow and 0.25 vdd it still decided the wrong way round,
  since ``lateb`` falls a gate delay before ``ck_late`` rises and the two
  kicks do not meet. A copy in which the late clock's driver L4 kept one of
  the nand2_4's four fingers decided right (136.7 ns), because the slower
  edge lets the feedback gates' NMOS, which turn on during it, take up the
  charge that the wiring brings. L4 is now a nand2_1. On the drawn and
  extracted comparator that gives 139.1 ns at slow and 0.25 vdd, and
  25.6, 60.6, 9.5 and 12.3 ns at 0.25 and 0.5 vdd at typical and fast
  (``signoff sim resolution --corner tt,slow,fast --at cm_frac=0.25,0.5``);
  two offset samples at slow trip at -26.7 and -11.5 mV at 0.2 V where they
  had found +126 mV or nothing. 0.5 vdd at slow still misses, for the time
  constant of the entry on resolution at slow.
- The column bench needed about 2430 s of CPU a conversion with the drawn
  blocks extracted and reltol 1e-4, and in the CI run of commit 19fab8a,
  with its nine conversions and the resolution runs sharing eight cores,
  typical and slow were stopped at the bench's 60 minutes (fast finished in
  3584 s). The deck now takes the 20 ns output step as ceiling (convergence
  note, column) and the bench stops at 100 minutes. In the CI run of commit
  55dc3c0 the conversions took 1929 to 2260 s of CPU and each corner about
  58 to 64 minutes of wall time, and all three corners finished.
- The reset count clips at slow. Of the first 12 of the 50 samples of
  ``make reset-mismatch`` (slow, reltol 1e-4, 2 ns ceiling), 7 made no
  crossing in the 32 steps of the reset ramp, 3 crossed already at count 0
  and 2 gave counts (13 and 18), so 10 would raise ``over``. Over those
  samples inn - inp ran from -26.8 mV to +24.8 mV on average (-28.5 mV to
  +26.6 mV at the extremes), about 1.6 mV a step centred near -1 mV, so the
  window is placed as intended, and it is the comparator's raw offset at
  0.1 V common mode that lies outside it, on both sides. This is the
  extracted comparator's wrong-way step at slow and low common mode (the
  entry above on ``ck_late`` lifting x and y), which the offset bench also
  found at 0.2 V. The fix is that entry's, and the mismatch run is to be
  repeated after it.
  Repeated on the present comparator with all 50 samples (``make
  reset-mismatch``, extracted comparator), 12 columns cross at count 0 and
  20 make no crossing, so 32 of 50 still clip. The late clock driver's fix
  did not reach this, and the feedback race below is its cause (offset,
  still missed).

Model
-----

- The first agreement run at typical (``NAHA_COLUMN_JOBS=2 signoff sim
  signoff/column.toml agreement --corner tt``, model parameters from
  schematic and extracted block runs) read 7 LSB (model 37, 141, 241 against
  the transistors' 38, 145, 248). The model's ramp deck loaded the ramp as
  the ramp bench does, a bare 1 pF MIM into 31 fF, and gave a step of
  1.999 mV where the column measured 1.942 mV. The extracted coupling
  network adds about 18 fF from the ramp to ground and 6 fF to the column
  line, and the wire load 5 fF. The ramp and coupling decks now load the
  ramp as the column does (coupling network, disabled comparator, wire
  loads), which gives 1.944 mV (model note, agreement).

Resolution at slow, still missed
--------------------------------

At slow (ss, 0.95 V, 0 C) the comparator of the first cut did not decide
within the 200 ns half period between about 0.2 V and 0.6 V common mode, or
decided the wrong way round. The rail is below the sum of the NMOS threshold
and the hvt PMOS threshold, so at the switching point of x and y every device
is below threshold. The first cut's attempts, each a run of the resolution
bench with four or eight input units:

1. More feedback against the input (12, 16, 24, 48 feedback units against
   8 input units, and 16 and 24 against 4). This mends 1.0 V from a ratio of
   six, but 0.25 V and 0.5 V still fail with every ratio.
2. More forward bias of the n-well. A fixed vpb of vdd - 0.5 V mends 0.25 V
   (34.5 ns) but not 0.5 V, and the wells then draw 49 uA, at vdd - 0.7 V
   12 mA. A longer bias resistor (920 um) moved vpb by only 5 mV, because the
   wells' own current holds it. Reverted.
3. Clock and input on the other pins of the NAND2 stacks (all four
   combinations). At typical, 0.30 V and 0.35 V failed in every combination,
   so slow was not run.
4. Forward bias of the NMOS bodies, tried once with the p-well as a separate
   node: 0.45 V of bias at 0.5 V common mode decided in 88 ns, with 4.4 uA
   into the well. This led to the isolated p-well of the present design.

The present design (feedback gates on a late clock in a p-well on vnb, both
wells from replicas) was then run with the signoff resolution bench at slow
and a 0.1 ns step ceiling. Each attempt below is one such run:

5. Readers of x and y on vpb, 16 feedback units, 8 um delay capacitor:
   37.6, 81.4, 165.5, miss, 55.0 and miss at 0, 0.25, 0.35, 0.5, 0.75 and
   1.0 of vdd. At 1.0 q and qb were both high, because the winning node
   stopped at 0.38 V against B2's threshold.
6. Readers on a vdd n-well and 24 feedback units (8 um): 1.0 mended
   (41.2 ns) with a clean stop, but 0.35 grew to 190.9 ns and 0.5 still
   missed. 32 units missed at both 0.35 and 0.5.
7. Readers on a vdd n-well, 16 units and a 4 um delay capacitor, which cuts
   the late clock's delay at slow from 24.3 ns to 11.0 ns (a deck of the
   comparator alone with ideal well biases): 71.9 ns at 0.25,
   154.7 ns at 0.35 and 29.1 ns at 1.0, met; 0.5 still missed. This is the
   design.

The core bench of the comparator note shows why 0.5 stays out of reach: the
regeneration time constant at the switching point is 35 to 40 ns at slow,
set by the feedback devices' subthreshold current, so five time constants and
the late clock's delay exceed the half period. Only more forward bias moves
it (17 ns with both wells about 0.5 V forward), and at that bias the wells'
junctions and the p+ / n-well / p-well / n+ stack conduct in earnest. The
resolution row at 0.5 vdd and slow stays pending with the best figure.

Offset, still missed
--------------------

The offset row is held at slow, 0.2 V and 0.8 V common mode. At 0.2 V the
comparator decides the wrong way round at slow (see the comparator
entries), so the sweep has no valid crossing. No attempt has changed that
apart from those listed for resolution, which share the cause.

The mechanism at 0.2 V was found with a DC bench of the comparator's own
units at the instant the late clock rises (``signoff sim
signoff/records/feedback_race.toml feedback_race --corner slow,tt --samples
30``, ``make feedback-race``). It holds x and y at 0.9 vdd, where they sit
before the feedback gates turn on, with the six input units of each side
at 0.2 V and the clock high, the sixteen feedback units of each side with
the late clock high, and the well biases from the bias block. It prints the
current that the gates take from x, the input's transconductance onto the
difference of the two nodes' currents, and the input difference that
balances the two nodes:

======  ==============  ===========  ====================================
Corner  x sinks, uA     gm, uS       balancing input, sigma of 30, mV
======  ==============  ===========  ====================================
slow    157.7           8.69         1358
tt      288.4           76.3         222
======  ==============  ===========  ====================================

The feedback gates' pull-down is hundreds of times the input gates' pull-up
at that instant (0.64 uA for the six input units against 241 uA for the
sixteen feedback units at slow and x = 0.85 V, each group alone, in a
scratch deck with fixed well biases of 0.47 V and 0.36 V that is not
committed). At 0.2 V the input NMOS are off, so x and y stay
at vdd until the late clock rises and no difference builds up before it.
Both nodes then fall together at a few V/ns, and the decision is made by
the mismatch of the sixteen feedback units, which the input's few uS
cannot outweigh. This is why most samples decide the same way whatever
the input and why the reset count clips in 32 of 50 columns at slow. The
figures are on the schematic cells with nominal sizes, and they are a
snapshot of a transient race, so they show the order of the effect and
not the offset itself.

The same bench with the feedback gates' clock pins held partway up the
late clock's edge (``--corner slow --samples 30 --at
late_frac=0.4,0.5,0.6,0.8,1.0``) shows where the input would win:

==========  =====================  ====================================
late_frac   x sinks, uA (range)    balancing input, sigma of 30, mV
==========  =====================  ====================================
0.4         -0.60 to -0.41         7.3
0.5         -0.40 to 0.30          17
0.6         0.59 to 5.20           91
0.8         26.4 to 64.2           585
1.0         80.2 to 174.3          1360
==========  =====================  ====================================

Where the feedback current is about equal to the input's (0.4 to 0.5 of
vdd on the late clock) the balancing input spreads by 7 to 17 mV, near the
offset row's 12 mV. A mend must therefore start the race there, for example
with a late clock that rises slowly through the feedback NMOS threshold, or
a few feedback units turned on ahead of the rest, and it must keep the
regeneration at slow and mid-scale, which needs the full feedback. The same runs show vnb moving
from 0.09 V to 0.37 V over the samples, so the p-well bias's own mismatch
also needs a look.

Attempts at the mend, each a run of the offset bench at slow on the
schematic comparator, mismatch samples 1 to 6 (``signoff sim
signoff/column.toml offset --corner slow --samples 6 --schematic``), in a
copy of the project whose comparator netlist was edited by hand. Both are
diagnostics with an ideal resistor, not designs:

==========================  ================================================
Late clock                  raw offset at 0.2 V, samples 1 to 6, mV
==========================  ================================================
as designed                 never, never, 43.4, 2.1, never, never
100 kohm in series          -135.8, -102.5, 37.4, -2.9, never, never
1 Mohm in series            -22.3, -21.5, 14.6, 1.7, -37.0, -68.7
==========================  ================================================

The resistors and the feedback gates' clock pins make RCs of about 7 ns
and 70 ns (estimated from the pins' capacitance, not measured). With 1 Mohm
every sample trips, and the offset changes from 0.2 V to 0.8 V are 6.6,
7.5, -12.2, -22.3, 48.2 and 69.8 mV, a spread still above the row's 12 mV
but no longer set by the feedback units alone.

The slow edge costs resolution. The resolution bench on the same schematic
copies (``signoff sim signoff/column.toml resolution --corner slow --at
cm_frac=0.25,0.75 --at vdd=0.95 --schematic``, and at tt with vdd=1.0):

======  =======  ===============  =================
Corner  cm/vdd   as designed, ns  1 Mohm in series, ns
======  =======  ===============  =================
slow    0.25     60.45            96.0
slow    0.75     42.55            58.32
tt      0.25     11.5             63.84
tt      0.75     10.63            36.87
======  =======  ===============  =================

The schematic decides faster than the drawing, whose x and y carry about
64 fF each, and the extracted comparator already takes 135.6 ns at slow
and 0.25 vdd (CI run of commit 7c1018f), so the same 36 ns would put it
past the 160 ns row. A mend that works must slow only the start of the
feedback, for example a few feedback units on a slow late clock and the
rest on the present one.

"never" is a sample whose decisions at 0.2 V never change between about
-160 mV and +140 mV. A slower edge lets two more samples trip, far outside
the reset ramp's window, and leaves two that never do, because once the
feedback current passes the input's it grows by a decade for every 60 to
90 mV more on the late clock (the subthreshold swing at 0 C, an
estimate). The late clock must therefore cross the balance point slowly,
over tens of ns, which the half period can afford only if the regeneration
at slow and mid-scale does not need the same time.

The bisection bench through the column's follower and ramp_gen confirms it
on 21 mismatch samples at slow: 13 never change their decision at 0.2 V
between -159 mV and +140 mV, and the other 8 change it at -128 mV to
+137 mV, at a place that moves by 13 mV with the time step (comparator
note, Offset).
