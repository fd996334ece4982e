naha-column: three conversions of one pixel at three flash levels
.option num_threads=1
.include $ROOT/spice/column.spice

* FLASHES
* photocurrent pulses of 5 us between rows, sized for about 10, 50 and 90 % of full scale
.param iflash1=0.4n iflash2=1.9n iflash3=3.4n
.param tflash1=4u tflash2=160u tflash3=316u
.param tstart1=10.1u tstart2=166.1u tstart3=322.1u
.param trow=148u tstep=400n

.include $ROOT/benches/column_harness.spice

* FLASH CURRENT AND ROW STARTS
iflash pd vss pwl(0 0 {tflash1} 0 {tflash1+10n} {iflash1} {tflash1+5u} {iflash1} {tflash1+5u+10n} 0
+ {tflash2} 0 {tflash2+10n} {iflash2} {tflash2+5u} {iflash2} {tflash2+5u+10n} 0
+ {tflash3} 0 {tflash3+10n} {iflash3} {tflash3+5u} {iflash3} {tflash3+5u+10n} 0)
vstart start_source 0 pwl(0 0 {tstart1} 0 {tstart1+10n} 1 {tstart1+400n} 1 {tstart1+410n} 0
+ {tstart2} 0 {tstart2+10n} 1 {tstart2+400n} 1 {tstart2+410n} 0
+ {tstart3} 0 {tstart3+10n} 1 {tstart3+400n} 1 {tstart3+410n} 0)

.save clk col decision xcol.ramp xcol.inp xcol.inn clamp_in cmp_en_in valid over
+ code0 code1 code2 code3 code4 code5 code6 code7 vdd vdd18 vdd33 i(vvdd) i(vvdd18) i(vvdd33)
* The 2 ns ceiling on the time step keeps ngspice from stepping across the comparator's
* regeneration, which gave decisions at random with a 20 ns or 5 ns ceiling.
.tran 20n 474u 0 2n

.control
run

* power over whole conversions
let supply = -(v(vdd)*i(vvdd) + v(vdd18)*i(vvdd18) + v(vdd33)*i(vvdd33))
meas tran row1_power_w avg supply from=10.4u to=158.4u
meas tran row2_power_w avg supply from=166.4u to=314.4u
meas tran row3_power_w avg supply from=322.4u to=470.4u
let power_uw = (row1_power_w + row2_power_w + row3_power_w) / 3 * 1e6
echo "power_uw = $&power_uw"

* table for the measurement, on a 20 ns grid
linearize clk col decision xcol.ramp clamp_in cmp_en_in valid over code0 code1 code2 code3 code4 code5 code6 code7
let ramp = xcol.ramp
set wr_singlescale
set wr_vecnames
set wr_precision = 8
wrdata column.dat clk col ramp clamp_in cmp_en_in decision valid over code0 code1 code2 code3 code4 code5 code6 code7
.endc
.end
