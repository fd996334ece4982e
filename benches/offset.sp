naha-column comparator offset at 0.2 V and 0.8 V common mode through the coupling network
.option num_threads=1

* Each common mode is clamped onto both inputs, then the ramp side sweeps from 24 mV
* below to 24 mV above it at 2 mV a clock period, as the converter's ramp crosses the
* column. The measurement takes the input difference at which the decisions change,
* to within 1 mV.
.param tclamp=1.2u tsweep=9.6u
.param tstart1=2.2u tstart2={tstart1 + tsweep + tclamp + 0.4u}
.param tend={tstart2 + tsweep + 1.2u}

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
vclamp clamp_source 0 pwl(0 {vdd18} {tstart1-0.2u} {vdd18} {tstart1-0.198u} 0
+ {tstart2-tclamp} 0 {tstart2-tclamp+2n} {vdd18} {tstart2-0.2u} {vdd18} {tstart2-0.198u} 0)
rclamp clamp_source clamp_drive 1k
venable enable_source 0 pwl(0 0 {tstart1-0.1u} 0 {tstart1-0.098u} {vdd18})
renable enable_source enable_drive 1k
xclkdrv clk vss vss vdd18 vdd18 clock sky130_fd_sc_hd__buf_2
xclampdrv clamp_drive vss vss vdd18 vdd18 clamp sky130_fd_sc_hd__buf_2
xendrv enable_drive vss vss vdd18 vdd18 enable sky130_fd_sc_hd__buf_2

* COMMON MODE
vvrst vrst_source 0 pwl(0 0.2 {tstart2-tclamp+0.1u} 0.2 {tstart2-tclamp+0.2u} 0.8)
rvrst vrst_source vrst 1k
cvrst vrst 0 10p

* SOURCES BEHIND THE COUPLING CAPACITORS
* column line held, ramp node swept, 1 pF each through 20 kohm
vcol col_source 0 1.2
rcol col_source col 20k
ccol col vss 1p
vramp ramp_source 0 pwl(0 0.3 {tstart1} 0.3 {tstart1+0.01u} 0.276 {tstart1+tsweep} 0.324
+ {tstart1+tsweep+0.01u} 0.3 {tstart2} 0.3 {tstart2+0.01u} 0.276 {tstart2+tsweep} 0.324)
rramp ramp_source ramp 20k
cramp ramp vss 1p

* SWEEP MARKER, READ BY THE MEASUREMENT
vsweep sweep 0 pwl(0 0 {tstart1} 0 {tstart1+0.01u} 1 {tstart1+tsweep} 1 {tstart1+tsweep+0.01u} 0
+ {tstart2} 0 {tstart2+0.01u} 1 {tstart2+tsweep} 1 {tstart2+tsweep+0.01u} 0)

* DEVICE UNDER TEST, LOADED BY THE LEVEL SHIFTER AND ITS INVERTER
xcoupling col ramp inp inn vrst clamp vss coupling
xcomparator inp inn clock enable q qb vpb vnb vdd vss comparator
xshifter q qb shifted shiftedb vdd18 vss level_shifter
xload shifted vss vss vdd18 vdd18 decision sky130_fd_sc_hd__inv_1

* ESTIMATED WIRE LOADS, AS IN THE COLUMN
cw_inp inp vss 2f
cw_inn inn vss 2f
cw_q q vss 2f
cw_qb qb vss 2f
cw_clock clock vss 4f
cw_enable enable vss 3f
cw_clamp clamp vss 4f
cw_shifted shifted vss 2f
cw_shiftedb shiftedb vss 2f

.save clock q qb inp inn sweep
.tran 2n {tend}

.control
run
linearize clock q qb inp inn sweep
set wr_singlescale
set wr_vecnames
set wr_precision = 8
wrdata offset.dat clock q qb inp inn sweep
.endc
.end
