Crossings of the ranges
=======================

The shortest bench of each block was run once at the crossings of the
specification's ranges that the sign-off corners leave out. The table is
written by ``naha_column/crossings.py`` from the runs of

::

   signoff sim signoff/records/crossings.toml resolution --corner ss_cold_rc_low,ff_hot_low,sf_cold,sf_hot,fs_cold,fs_hot --at cm_frac=0,0.5,1.0; signoff sim signoff/records/crossings.toml wells ramp pixel --corner ss_cold_rc_low,ff_hot_low,sf_cold,sf_hot,fs_cold,fs_hot

and is not part of CI.

======================  ==============================================
Corner                  Process, temperature, supplies, passives
======================  ==============================================
ss_cold_rc_low          ss, 0 C, 0.95/1.62/3.14 V, res low, cap low
ff_hot_low              ff, 70 C, 0.95/1.62/3.14 V, res high, cap high
sf_cold                 sf, 0 C, 0.95/1.62/3.14 V, nominal passives
sf_hot                  sf, 70 C, 0.95/1.62/3.14 V, nominal passives
fs_cold                 fs, 0 C, 0.95/1.62/3.14 V, nominal passives
fs_hot                  fs, 70 C, 0.95/1.62/3.14 V, nominal passives
======================  ==============================================

==========================  ======================  ==========  ======  ============  ========
Row                         Where                   Value       Unit    Limit         Status
==========================  ======================  ==========  ======  ============  ========
floor_share                 ff_hot_low              0.05209     %       at most 1     met
floor_share                 fs_cold                 0.03738     %       at most 1     met
floor_share                 fs_hot                  0.07648     %       at most 1     met
floor_share                 sf_cold                 0.02652     %       at most 1     met
floor_share                 sf_hot                  0.06001     %       at most 1     met
floor_share                 ss_cold_rc_low          0.04623     %       at most 1     met
ramp_bow                    ff_hot_low              0.01363     LSB     at most 0.25  met
ramp_bow                    fs_cold                 0.01033     LSB     at most 0.25  met
ramp_bow                    fs_hot                  0.01133     LSB     at most 0.25  met
ramp_bow                    sf_cold                 0.01194     LSB     at most 0.25  met
ramp_bow                    sf_hot                  0.01947     LSB     at most 0.25  met
ramp_bow                    ss_cold_rc_low          0.01237     LSB     at most 0.25  met
ramp_lsb                    ff_hot_low              1.827       mV      reported      printed
ramp_lsb                    fs_cold                 1.958       mV      reported      printed
ramp_lsb                    fs_hot                  2.071       mV      reported      printed
ramp_lsb                    sf_cold                 1.925       mV      reported      printed
ramp_lsb                    sf_hot                  2.043       mV      reported      printed
ramp_lsb                    ss_cold_rc_low          2.205       mV      reported      printed
resolution                  ff_hot_low cm_frac=0.0  6.813       ns      at most 160   met
resolution                  ff_hot_low cm_frac=0.5  11.47       ns      at most 160   met
resolution                  ff_hot_low cm_frac=1.0  6.377       ns      at most 160   met
resolution                  fs_cold cm_frac=0.0     19.45       ns      at most 160   met
resolution                  fs_cold cm_frac=0.5     84.18       ns      at most 160   met
resolution                  fs_cold cm_frac=1.0     18.73       ns      at most 160   met
resolution                  fs_hot cm_frac=0.0      15.22       ns      at most 160   met
resolution                  fs_hot cm_frac=0.5      21.56       ns      at most 160   met
resolution                  fs_hot cm_frac=1.0      12.47       ns      at most 160   met
resolution                  sf_cold cm_frac=0.0     24.71       ns      at most 160   met
resolution                  sf_cold cm_frac=0.5     72.82       ns      at most 160   met
resolution                  sf_cold cm_frac=1.0     399         ns      at most 160   missed
resolution                  sf_hot cm_frac=0.0      10.12       ns      at most 160   met
resolution                  sf_hot cm_frac=0.5      22.27       ns      at most 160   met
resolution                  sf_hot cm_frac=1.0      399.1       ns      at most 160   missed
resolution                  ss_cold_rc_low cm_frac=0.0  28.27       ns      at most 160   met
resolution                  ss_cold_rc_low cm_frac=0.5  399.4       ns      at most 160   missed
resolution                  ss_cold_rc_low cm_frac=1.0  27.55       ns      at most 160   met
resolution_0v9              ff_hot_low cm_frac=0.0 vdd=0.9  8.981       ns      at most 160   printed
resolution_0v9              ff_hot_low cm_frac=0.5 vdd=0.9  16.33       ns      at most 160   printed
resolution_0v9              ff_hot_low cm_frac=1.0 vdd=0.9  8.407       ns      at most 160   printed
resolution_0v9              fs_cold cm_frac=0.0 vdd=0.9  34.27       ns      at most 160   printed
resolution_0v9              fs_cold cm_frac=0.5 vdd=0.9  144.3       ns      at most 160   printed
resolution_0v9              fs_cold cm_frac=1.0 vdd=0.9  32.58       ns      at most 160   printed
resolution_0v9              fs_hot cm_frac=0.0 vdd=0.9  50.2        ns      at most 160   printed
resolution_0v9              fs_hot cm_frac=0.5 vdd=0.9  32.48       ns      at most 160   printed
resolution_0v9              fs_hot cm_frac=1.0 vdd=0.9  18.76       ns      at most 160   printed
resolution_0v9              sf_cold cm_frac=0.0 vdd=0.9  46.89       ns      at most 160   printed
resolution_0v9              sf_cold cm_frac=0.5 vdd=0.9  133         ns      at most 160   printed
resolution_0v9              sf_cold cm_frac=1.0 vdd=0.9  398.9       ns      at most 160   printed
resolution_0v9              sf_hot cm_frac=0.0 vdd=0.9  14.38       ns      at most 160   printed
resolution_0v9              sf_hot cm_frac=0.5 vdd=0.9  33.79       ns      at most 160   printed
resolution_0v9              sf_hot cm_frac=1.0 vdd=0.9  399.1       ns      at most 160   printed
resolution_0v9              ss_cold_rc_low cm_frac=0.0 vdd=0.9  51.69       ns      at most 160   printed
resolution_0v9              ss_cold_rc_low cm_frac=0.5 vdd=0.9  399.4       ns      at most 160   printed
resolution_0v9              ss_cold_rc_low cm_frac=1.0 vdd=0.9  399.4       ns      at most 160   printed
wells_current               ff_hot_low              0.04249     uA      at most 5     met
wells_current               fs_cold                 3.223       uA      at most 5     met
wells_current               fs_hot                  0.06608     uA      at most 5     met
wells_current               sf_cold                 7.614       uA      at most 5     missed
wells_current               sf_hot                  0.0121      uA      at most 5     met
wells_current               ss_cold_rc_low          3.715       uA      at most 5     met
wells_current_0v9           ff_hot_low vdd=0.9      0.0367      uA      at most 5     met
wells_current_0v9           fs_cold vdd=0.9         2.437       uA      at most 5     met
wells_current_0v9           fs_hot vdd=0.9          0.06005     uA      at most 5     met
wells_current_0v9           sf_cold vdd=0.9         4.913       uA      at most 5     met
wells_current_0v9           sf_hot vdd=0.9          0.01077     uA      at most 5     met
wells_current_0v9           ss_cold_rc_low vdd=0.9  2.634       uA      at most 5     met
wells_margin                ff_hot_low              0.4263      V       at least -0.1  met
wells_margin                fs_cold                 0.2952      V       at least -0.1  met
wells_margin                fs_hot                  0.4033      V       at least -0.1  met
wells_margin                sf_cold                 0.1519      V       at least -0.1  met
wells_margin                sf_hot                  0.4867      V       at least -0.1  met
wells_margin                ss_cold_rc_low          0.1719      V       at least -0.1  met
wells_margin_0v9            ff_hot_low vdd=0.9      0.3814      V       at least -0.1  met
wells_margin_0v9            fs_cold vdd=0.9         0.2475      V       at least -0.1  met
wells_margin_0v9            fs_hot vdd=0.9          0.3571      V       at least -0.1  met
wells_margin_0v9            sf_cold vdd=0.9         0.1152      V       at least -0.1  met
wells_margin_0v9            sf_hot vdd=0.9          0.4412      V       at least -0.1  met
wells_margin_0v9            ss_cold_rc_low vdd=0.9  0.1331      V       at least -0.1  met
wells_nwell_bias            ff_hot_low              0.3611      V       at most 0.5   met
wells_nwell_bias            fs_cold                 0.419       V       at most 0.5   met
wells_nwell_bias            fs_hot                  0.3792      V       at most 0.5   met
wells_nwell_bias            sf_cold                 0.4442      V       at most 0.5   met
wells_nwell_bias            sf_hot                  0.3153      V       at most 0.5   met
wells_nwell_bias            ss_cold_rc_low          0.426       V       at most 0.5   met
wells_pwell_bias            ff_hot_low              0.1563      V       at most 0.5   met
wells_pwell_bias            fs_cold                 0.2246      V       at most 0.5   met
wells_pwell_bias            fs_hot                  0.162       V       at most 0.5   met
wells_pwell_bias            sf_cold                 0.3429      V       at most 0.5   met
wells_pwell_bias            sf_hot                  0.1415      V       at most 0.5   met
wells_pwell_bias            ss_cold_rc_low          0.3414      V       at most 0.5   met
==========================  ======================  ==========  ======  ============  ========

Failures
--------

- resolution at sf_cold cm_frac=1.0: 399 ns against at most 160 (schematic)
- resolution at sf_hot cm_frac=1.0: 399.1 ns against at most 160 (schematic)
- resolution at ss_cold_rc_low cm_frac=0.5: 399.4 ns against at most 160 (schematic)
- wells_current at sf_cold: 7.614 uA against at most 5 (schematic)
