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

Noise
-----

- The select nfet_g5v0d10v5 gave negative noise when it carried no current.
  Its part is replaced by 4kTR of its on-resistance, and the deck fails if its
  noise turns negative.
- The .noise integral of the reset read 0.40 mV against 0.43 mV from kT/C.
  Both reset parts now use kT/C, with C from an ac analysis.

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
