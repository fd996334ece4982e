Reset count under mismatch
==========================

This file is written by ``python3 -m naha_column.reset_record`` from the run folders of
``make reset-mismatch JOBS=2, stopped after its first 12 of 50 samples to free the cores for CI (the 13th and 14th were cut off mid-run and are left out)`` (``make reset-mismatch``), 12 mismatch samples at
slow, with the controller in d_cosim and a dark pixel. The reset count
clips at count 0 (a crossing at the first counted step) and at 31 (no crossing).

========================  =======
Samples                   Columns
========================  =======
count inside the window   2
clipped at count 0        3
clipped without crossing  7
run failed                0
total                     12
========================  =======

Unclipped counts: mean 15.50, sigma 3.54 steps, from 13 to 18.

The window is inn - inp before the evaluations of the first and last counted steps, read
while the comparator is idle. A column whose raw offset lies inside it gives a count.
Over 12 samples it runs from -26.79 mV to 24.78 mV on average,
from -28.54 to -25.15 mV at its start and from 23.17 to 26.57 mV at its end.

======  =====  ========  ========  =======================================
Sample  Count  First mV  Last mV   Result
======  =====  ========  ========  =======================================
1       31     -25.15    23.17     no crossing
2       31     -26.93    24.91     no crossing
3       0      -26.45    24.47     clipped at 0
4       18     -26.63    24.75     inside
5       13     -28.54    26.57     inside
6       31     -26.53    24.49     no crossing
7       31     -27.51    25.29     no crossing
8       31     -26.44    24.40     no crossing
9       0      -27.56    25.62     clipped at 0
10      31     -26.26    24.21     no crossing
11      31     -27.05    24.94     no crossing
12      0      -26.44    24.54     clipped at 0
======  =====  ========  ========  =======================================
