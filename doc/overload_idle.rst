Overload idle
=============

This file is written by ``python3 -m naha_column.idle_record`` from the run folder of
``signoff sim signoff/records/overload_idle.toml overload_idle --corner fast --at stop_time=1160u`` (``make overload-idle``). It is the overload deck at ff, 1.05 V, 70 C, res low, cap low, with
its stop time raised to 1160 us, so one overexposed row and then the controller's idle.
The row ends at 159.2 us. The limits are those of the overload rows.

================================  ==========  =========  ===============
Figure                            Value       At (us)    Limit
================================  ==========  =========  ===============
highest column-side input (inp)   1.4577      44.20      at most 1.8 V
highest ramp-side input (inn)     0.70167     159.01     at most 1.8 V
lowest column-side input          0.055244    0.00       at least -0.3 V
lowest ramp-side input            -0.050039   0.02       at least -0.3 V
lowest column line in the row     0.72288     28.21
code of the overexposed row       255                    255
================================  ==========  =========  ===============

Every input extreme falls within the row, and the idle adds none.
