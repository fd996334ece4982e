naha-column: reset count of one dark row, for mismatch runs
.option num_threads=1
.option gmin=1e-15
.include $ROOT/spice/column.spice
.param tstart1=10.1u

.include $ROOT/benches/column_harness.spice

* NO FLASH, ONE ROW
* The reset count does not depend on light, so the row stops after its reset ramp.
iflash pd vss 0
vstart start_source 0 pwl(0 0 {tstart1} 0 {tstart1+10n} 1 {tstart1+400n} 1 {tstart1+410n} 0)

.save clk decision cmp_en_in xcol.inp xcol.inn

* SOLVER
.option method=trap reltol=1e-4
.tran 20n 42u 0 2n

.control
run
linearize clk cmp_en_in decision xcol.inp xcol.inn
let inp = xcol.inp
let inn = xcol.inn
set wr_singlescale
set wr_vecnames
set wr_precision = 8
wrdata reset_count.dat clk cmp_en_in decision inp inn
.endc
.end
