Comparator
==========

The comparator is built only from sky130_fd_sc_hd NAND2 cells at transistor
level, on the 1.0 V rail, with every n-well on ``vpb``. It follows the
topology of *Rail to Rail ICMR and High Performance ULV Standard-Cell-Based
Comparator for Biomedical and IoT Applications* (Section III): input gates I1
and I2 pre-amplify the input while the internal clock ``ck`` is high, feedback
gates I3 and I4 drive the same nodes x and y for current-mode positive
feedback, and a NAND2 set-reset latch holds the decision. The schematic is
typed out by ``xschem/comparator.py``, which holds the unit counts.

Ports
-----

========  =========  ====================================================
Port      Direction  Function
========  =========  ====================================================
inp       in         column side, through its coupling capacitor
inn       in         ramp side, through its coupling capacitor
clock     in         bench clock from a kit buffer at 1.8 V
enable    in         cmp_en from a kit buffer at 1.8 V
q         out        1 when inp is above inn
qb        out        complement of q
vpb       inout      n-well bias, about vdd - 0.30 V from the bias block
vdd       inout      1.0 V comparator rail
vss       inout      ground
========  =========  ====================================================

Operation
---------

The comparator evaluates while the bench clock is low. ``ck`` is
enable AND NOT clock AND run, so with ``enable`` low every gate output stays
high and no current flows. When ``ck`` rises, the feedback gates pull x and y
down together until their PMOS turn on, and the input gates tip the balance.
The feedback then drives one node to ground and the other back to vdd.

The done detector is NAND2 logic for "x and y differ". It sets a stop latch,
which takes ``run`` low and ends the evaluation. This ends the class-A current
of the input gates as soon as the decision is held. The stop latch is cleared
while the bench clock is high. The controller samples the level-shifted
decision at the next rising clock edge, at the end of the evaluation.

Sizes
-----

=====================  ==============  =============================================
Group                  Cells           Reason
=====================  ==============  =============================================
input gates I1, I2     6 nand2_1 each  input on A, clock on B (see below)
feedback gates I3, I4  12 nand2_1 each hold the winning node against the input
                                       NMOS at 1.0 V common mode at typical
latch buffers          4 nand2_1       keep the latch's kick off x and y
output latch I5, I6    2 nand2_1
done detector          6 nand2_1       x and y differ, symmetric loads
stop latch             2 nand2_1
clock gate             4 nand2_1,      ck drives 36 gate inputs
                       1 nand2_4
=====================  ==============  =============================================

Three things set these choices, each found in simulation and recorded in
the design failures note.

- The input sits on A, the top of the NMOS stack, and the clock at the
  bottom. With the input at the bottom, the node between the two devices held
  its charge from the last evaluation and the comparator repeated its last
  answer at low common mode.
- At 1.0 V common mode the input NMOS are far stronger than the hvt
  feedback PMOS. Below a feedback-to-input ratio of two, x and y both fall
  to ground at typical and never split. At slow the ratio must be six.
- The latch gate whose output rises couples back into its own input. Fed
  straight from x and y, that kick favoured the previous decision by more than
  20 mV. Two inverting stages now sit between x, y and the latch.

The input units are six, not eight. A ratio of six for slow (48 feedback
units against 8) made a 5 us bench run take more than 7 minutes, and four
input units against 24 feedback units put the comparator's noise at 3.05 mV,
over the noise row on its own. Six against twelve gives 1.66 mV and decides
at 1.0 V at typical and fast, but not at slow.

Well bias
---------

``vpb`` is about 0.30 V below vdd. More forward bias speeds the slow corner,
but the comparator's wells then conduct: at 0.5 V of forward bias they drew
49 uA at slow and 0 C, and at 0.7 V 12 mA. The bias block's resistor and
0.5 uA sink cannot pull ``vpb`` further, and the column's power budget could
not pay for it.

Resolution against common mode
------------------------------

Resolution is the time from the evaluating clock edge at the comparator's
clock pin to both outputs being correct, at 2 mV overdrive through the
coupling network, loaded by the level shifter, worse of both signs. The
grid points come from CI's ``signoff run signoff/column.toml``, the others
from ``signoff sim signoff/column.toml resolution --at cm_frac=...``, all on
the schematic with nominal devices:

=========  =========  =========  =========
cm         tt (ns)    slow (ns)  fast (ns)
=========  =========  =========  =========
0 V        5.4        20.3       2.7
0.25 vdd   12.7       miss       3.0
0.30 vdd   miss
0.40 vdd   miss
0.45 vdd   60.2
0.5 vdd    59.3       miss       5.9
0.6 vdd    32.2
0.75 vdd   7.8        36.9       3.0
1.0 vdd    36.4       miss       3.3
=========  =========  =========  =========

"miss" is a decision of the wrong sign or none within the half period, which
the bench reads as 400 ns. Blank cells were not run with this sizing. The resolution row's grid (0, 0.25, 0.5, 0.75 and
1.0 of vdd) steps over the wrong band at typical, so the project's own row
resolution_low_cm runs 0.30, 0.35 and 0.40 of vdd.

With four input and 24 feedback units the slow corner was also run at
0.125, 0.375, 0.625 and 0.875 of vdd: only 0.875 decided (27.7 ns), and
0.75 (61.9 ns). The band without a decision at slow therefore reaches from
about 0.1 V to about 0.6 V.

At slow the rail is below the sum of the NMOS threshold and the hvt PMOS
threshold, so at the switching point of x and y every device is below
threshold and regeneration takes far longer than the 200 ns half period. At
1.0 V the twelve feedback units no longer hold the winning node against the
input NMOS. The resolution rows stay open there, and the attempts are
recorded in the design failures note.

At low common mode the decision comes out the wrong way round. The split of
x and y is set within about 2 ns of ck rising, while the feedback gates pull
both nodes down together and before the input gates' current has acted. We
take the cause to be the input NMOS's gate capacitance to x, which grows
with the input near threshold and slows the node of the higher input. This
is why the converter's reset level is 0.5 V.

Offset
------

The offset bench clamps both inputs to 0.2 V, then 0.8 V, and sweeps the
ramp side from 24 mV below to 24 mV above in steps of 2 mV a clock period.
The trip point is the midpoint between the last decision of one sign and the
first of the other, so it is known to 1 mV. At typical with nominal devices
(``signoff sim signoff/column.toml offset --corner tt --samples 0``, four
input and 24 feedback units) the trip was 2.85 mV at 0.2 V and 1.65 mV at
0.8 V, but the decisions at 0.2 V were mixed over 22 mV, because that common
mode lies in the wrong band. At slow the 0.2 V sweep has no valid crossing,
so the offset row cannot be met by this comparator.
