naha-column model: comparator decisions against common mode and overdrive
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.option num_threads=1

* naha_column.model_bench writes the stepped sources in place of the line below. At each
* common mode the clamp sets both inputs to vrst, and after it opens the column side sets a
* new input difference before each evaluation: a staircase through the trip point, then
* rising steps from a low preset.
$SOURCES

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

* CLOCK, CLAMP AND ENABLE THROUGH THE COLUMN'S DRIVERS
vclk clk_source 0 pulse(0 {vdd18} 0 2n 2n 198n 400n)
rclk clk_source clk 100
rclamp clamp_source clamp_drive 1k
renable enable_source enable_drive 1k
xclkdrv clk vss vss vdd18 vdd18 clock sky130_fd_sc_hd__buf_2
xclampdrv clamp_drive vss vss vdd18 vdd18 clamp sky130_fd_sc_hd__buf_2
xendrv enable_drive vss vss vdd18 vdd18 enable sky130_fd_sc_hd__buf_2

* SOURCES BEHIND THE COUPLING CAPACITORS
rcol col_source col 20k
ccol col vss 1p
vramp ramp_source 0 0.3
rramp ramp_source ramp 20k
cramp ramp vss 1p
rvrst vrst_source vrst 1k
cvrst vrst 0 10p

* DEVICE UNDER TEST, LOADED BY THE LEVEL SHIFTER AND ITS INVERTER
xcoupling col ramp inp inn vrst clamp vss coupling
xcomparator inp inn clock enable q qb vpb vnb vdd vss comparator
xshifter q qb shifted shiftedb vdd18 vss level_shifter
xload shifted vss vss vdd18 vdd18 decision sky130_fd_sc_hd__inv_1

* ESTIMATED WIRE LOADS, AS IN THE COLUMN
cw_q q vss 2f
cw_qb qb vss 2f
cw_clock clock vss 4f
cw_enable enable vss 3f
cw_clamp clamp vss 4f
cw_decision decision vss 2f

.save clk decision inp inn vrst enable
* The charge tolerance is tightened rather than the ceiling. At reltol 1e-4 a 1 ns ceiling
* gave the decisions of a 0.1 ns ceiling at default tolerance, with delays within 2 ns,
* in 100 s of CPU against 590 s.
.option reltol=1e-4
.tran 1n $STOP 0 1n

.control
run
linearize clk decision inp inn vrst enable
set wr_singlescale
set wr_vecnames
set wr_precision = 8
wrdata model_comparator.dat clk decision inp inn vrst enable
.endc
.end
