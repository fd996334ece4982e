naha-column model: coupling gains of the column and ramp sides
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.option num_threads=1

* The clamps open at 1 us. The column line then steps up by 0.1, 0.3 and 0.5 V, and
* after it the ramp does the same, each level held for 500 ns. The coupled nodes are
* loaded by the comparator, held disabled.
.param topen=1u

* SUPPLIES
vvdd vdd 0 {vdd}
vvdd18 vdd18 0 {vdd18}
vvdd33 vdd33 0 {vdd33}
vvss vss 0 0

* BIAS FOR THE WELLS
* no row is selected, so the floor device holds the column line of the bias block
ibias vdd33 ibias 0.5u
xbias ibias biascol iramp vpb vnb biascol vdd vdd33 vss bias
cbiascol biascol vss 1p
riramp vdd18 iramp 1meg

* SOURCES
vcol col_source 0 pwl(0 1.4 1.5u 1.4 1.51u 1.5 2u 1.5 2.01u 1.7 2.5u 1.7 2.51u 1.9)
rcol col_source col 20k
ccol col vss 1p
vramp ramp_source 0 pwl(0 0.03 3u 0.03 3.01u 0.13 3.5u 0.13 3.51u 0.33 4u 0.33 4.01u 0.53)
rramp ramp_source ramp 20k
cramp ramp vss 1p
vvrst vrst_source 0 0.1
rvrst vrst_source vrst 1k
cvrst vrst 0 10p

* CLAMP
vclamp clamp_source 0 pwl(0 {vdd18} {topen} {vdd18} {topen+2n} 0)
rclamp clamp_source clamp_drive 1k
xclampbuf clamp_drive vss vss vdd18 vdd18 clamp sky130_fd_sc_hd__buf_2

* NETWORK AND ITS LOAD
xcoupling col ramp inp inn vrst clamp vss coupling
xcomparator inp inn vss vss q qb vpb vnb vdd vss comparator
xshifter q qb shifted shiftedb vdd18 vss level_shifter

.save col ramp inp inn
.tran 1n 4.5u

.control
run
linearize col ramp inp inn
set wr_singlescale
set wr_vecnames
set wr_precision = 8
wrdata model_coupling.dat col ramp inp inn
.endc
.end
