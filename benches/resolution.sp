naha-column comparator resolution at 2 mV overdrive through the coupling network
.option num_threads=1

* The clamp sets both comparator inputs to the common mode cm_frac*vdd. Four decisions
* follow, one a clock period: a 20 mV preset low, +2 mV (q must rise), a 20 mV preset
* high, -2 mV (q must fall). The presets make each timed decision a change of q.
.param cm={cm_frac*vdd}
.param topen=3u tend=5u

* SUPPLIES
vvdd vdd 0 {vdd}
vvdd18 vdd18 0 {vdd18}
vvdd33 vdd33 0 {vdd33}
vvss vss 0 0

* BIAS FOR THE N-WELL
* no row is selected, so the floor device holds the column line of the bias block
ibias vdd33 ibias 0.5u
xbias ibias biascol iramp vpb vnb biascol vdd vdd33 vss bias
cbiascol biascol vss 1p
riramp vdd18 iramp 1meg

* CLOCK, CLAMP AND ENABLE THROUGH THE COLUMN'S DRIVERS
vclk clk_source 0 pulse(0 {vdd18} 0 2n 2n 198n 400n)
rclk clk_source clk 100
vclamp clamp_source 0 pwl(0 {vdd18} {topen} {vdd18} {topen+2n} 0)
rclamp clamp_source clamp_drive 1k
venable enable_source 0 pwl(0 0 3.1u 0 3.102u {vdd18})
renable enable_source enable_drive 1k
xclkdrv clk vss vss vdd18 vdd18 clock sky130_fd_sc_hd__buf_2
xclampdrv clamp_drive vss vss vdd18 vdd18 clamp sky130_fd_sc_hd__buf_2
xendrv enable_drive vss vss vdd18 vdd18 enable sky130_fd_sc_hd__buf_2

* SOURCES BEHIND THE COUPLING CAPACITORS
* column line and ramp node, 1 pF each, the column side stepped through its source resistance
vcol col_source 0 pwl(0 1.2 3.05u 1.2 3.06u 1.18 3.65u 1.18 3.66u 1.202 4.05u 1.202 4.06u 1.22
+ 4.45u 1.22 4.46u 1.198)
rcol col_source col 20k
ccol col vss 1p
vramp ramp_source 0 0.3
rramp ramp_source ramp 20k
cramp ramp vss 1p
vvrst vrst_source 0 {cm}
rvrst vrst_source vrst 1k
cvrst vrst 0 10p

* EXPECTED CHANGE OF q IN EACH EVALUATION
* 1 rising, -1 falling, 0 a preset that is not timed
vexpect expect 0 pwl(0 0 3.7u 0 3.71u 1 4.1u 1 4.11u 0 4.5u 0 4.51u -1)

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

.save clock q qb expect inp inn
.tran 0.1n {tend}

.control
run
linearize clock q qb expect inp inn
set wr_singlescale
set wr_vecnames
set wr_precision = 8
wrdata resolution.dat clock q qb expect inp inn
.endc
.end
