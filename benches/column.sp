naha-column: one conversion of one pixel at one flash level
* naha_column.conversion writes one copy of this deck for each flash level, with the paths
* of the corner's header and the cells' netlist in place of the names below.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.option num_threads=1
.include $ROOT/spice/column.spice

* FLASH AND ROW START
* photocurrent pulse of 5 us before the row, iflash sized for about 10, 50 or 90 % of full scale
.param iflash=$FLASH
.param tflash=4u tstart=10.1u

.include $ROOT/benches/column_harness.spice

iflash pd vss pwl(0 0 {tflash} 0 {tflash+10n} {iflash} {tflash+5u} {iflash} {tflash+5u+10n} 0)
vstart start_source 0 pwl(0 0 {tstart} 0 {tstart+10n} 1 {tstart+400n} 1 {tstart+410n} 0)

.save clk col decision xcol.ramp xcol.inp xcol.inn clamp_in cmp_en_in valid over
+ code0 code1 code2 code3 code4 code5 code6 code7 vdd vdd18 vdd33 i(vvdd) i(vvdd18) i(vvdd33)
* The charge tolerance is tightened rather than the ceiling. With the default reltol a
* 2 ns ceiling took decisions the wrong way at large overdrive near 0.3 V, where the late
* clock's edge leaves a few mV of the wrong sign on x and y. At reltol 1e-4 the output
* step of 20 ns as ceiling gives the codes and reset counts of a 2 ns ceiling.

* SOLVER
.option method=trap reltol=1e-4
.tran 20n 162u

.control
run

* power over the whole conversion
let supply = -(v(vdd)*i(vvdd) + v(vdd18)*i(vvdd18) + v(vdd33)*i(vvdd33))
meas tran row_power_w avg supply from=10.4u to=158.4u
let end_time = time[length(time) - 1]
echo "end_time = $&end_time"

* table for the measurement, on a 20 ns grid
linearize clk col decision xcol.ramp xcol.inp xcol.inn clamp_in cmp_en_in valid over code0 code1 code2 code3 code4 code5 code6 code7
let ramp = xcol.ramp
let inp = xcol.inp
let inn = xcol.inn
set wr_singlescale
set wr_vecnames
set wr_precision = 8
wrdata column.dat clk col ramp inp inn clamp_in cmp_en_in decision valid over code0 code1 code2 code3 code4 code5 code6 code7
.endc
.end
