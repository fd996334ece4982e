Reset count under mismatch
==========================

This file is written by ``python3 -m naha_column.reset_record`` from the run folders of
``signoff sim signoff/records/reset_count.toml reset_count --corner slow`` (``make reset-mismatch``), 50 mismatch samples at
slow, with the controller in d_cosim and a dark pixel. The reset count
clips at count 0 (a crossing at the first counted step) and at 31 (no crossing).

========================  =======
Samples                   Columns
========================  =======
count inside the window   18
clipped at count 0        12
clipped without crossing  20
run failed                0
total                     50
========================  =======

Unclipped counts: mean 15.00, sigma 7.08 steps, from 1 to 30.

The window is inn - inp before the evaluations of the first and last counted steps, read
while the comparator is idle. A column whose raw offset lies inside it gives a count.
Over 50 samples it runs from -26.28 mV to 24.32 mV on average,
from -29.02 to -23.60 mV at its start and from 21.70 to 26.87 mV at its end.

======  =====  ========  ========  =======================================
Sample  Count  First mV  Last mV   Result
======  =====  ========  ========  =======================================
1       13     -25.15    23.30     inside
2       14     -26.93    25.04     inside
3       31     -26.45    24.37     no crossing
4       0      -26.63    24.73     clipped at 0
5       18     -28.54    26.54     inside
6       31     -26.53    24.49     no crossing
7       31     -27.51    25.31     no crossing
8       31     -26.44    24.44     no crossing
9       31     -27.57    25.46     no crossing
10      31     -26.27    24.21     no crossing
11      0      -27.05    25.05     clipped at 0
12      30     -26.44    24.53     inside
13      0      -26.34    24.43     clipped at 0
14      9      -26.29    24.36     inside
15      31     -24.55    22.62     no crossing
16      6      -28.67    26.67     inside
17      1      -27.30    25.25     inside
18      19     -25.64    23.77     inside
19      0      -28.87    26.80     clipped at 0
20      0      -26.48    24.61     clipped at 0
21      0      -26.00    24.05     clipped at 0
22      31     -23.60    21.70     no crossing
23      31     -26.59    24.57     no crossing
24      15     -23.90    22.05     inside
25      31     -25.43    23.43     no crossing
26      31     -25.30    23.25     no crossing
27      31     -26.42    24.33     no crossing
28      0      -24.70    22.88     clipped at 0
29      31     -23.92    22.02     no crossing
30      22     -26.26    24.29     inside
31      14     -27.20    25.23     inside
32      0      -25.90    23.97     clipped at 0
33      17     -25.25    23.34     inside
34      28     -25.81    23.98     inside
35      31     -27.52    25.41     no crossing
36      17     -25.75    23.87     inside
37      31     -24.82    22.80     no crossing
38      31     -25.31    23.32     no crossing
39      11     -24.00    22.24     inside
40      15     -27.42    25.49     inside
41      31     -26.73    24.66     no crossing
42      0      -27.64    25.69     clipped at 0
43      0      -27.18    25.31     clipped at 0
44      31     -29.02    26.87     no crossing
45      11     -27.42    25.49     inside
46      10     -25.46    23.63     inside
47      0      -26.85    24.93     clipped at 0
48      31     -24.34    22.41     no crossing
49      31     -26.23    24.20     no crossing
50      0      -26.33    24.39     clipped at 0
======  =====  ========  ========  =======================================
