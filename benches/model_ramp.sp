naha-column model: ramp generator through the ramp phases of one row
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.option num_threads=1

* Row timing in steps of 400 ns from trow: settle 8, pre-run 32, hold 2, reset ramp 32,
* gap 8, signal ramp 288. ramp_rst and clamp follow the controller's phases.
.param tstep=400n trow=2u
.param tpre={trow + 8*tstep}
.param topen={trow + 40*tstep}
.param tdump={trow + 41*tstep}
.param treset={trow + 42*tstep}
.param tgap={trow + 74*tstep}
.param tsignal={trow + 82*tstep}
.param tend={trow + 370*tstep}

* SUPPLIES
vvdd vdd 0 {vdd}
vvdd18 vdd18 0 {vdd18}
vvdd33 vdd33 0 {vdd33}
vvss vss 0 0

* BIAS
* No row is selected, so the floor device holds the column line and carries icol.
ibias vdd33 ibias 0.5u
xbias ibias col iramp vpb vnb col vdd vdd33 vss bias
carray col vss 1p

* RAMP AND ITS LOAD
* The ramp drives the coupling network into the comparator's inputs, held disabled, with
* the column's wire loads. The coupling cell's own parasitics and the comparator's input
* capacitance lower the slope by about 3 % against a bare MIM into 31 fF.
xramp iramp ramp ramp_rst vdd18 vss ramp_gen
xcoupling col ramp inp inn vrst clamp vss coupling
xcomparator inp inn vss vss q qb vpb vnb vdd vss comparator
xshifter q qb shifted shiftedb vdd18 vss level_shifter
cw_col col vss 5f
cw_ramp ramp vss 5f
vvrst vrst_source 0 0.1
rvrst vrst_source vrst 1k
cvrst vrst 0 10p

* SWITCH DRIVERS
vclamp clamp_source 0 pwl(0 {vdd18} {topen} {vdd18} {topen+2n} 0)
rclamp clamp_source clamp_drive 1k
xclampbuf clamp_drive vss vss vdd18 vdd18 clamp sky130_fd_sc_hd__buf_2
vramprst ramp_rst_source 0 pwl(0 {vdd18} {tpre} {vdd18} {tpre+2n} 0 {tdump} 0 {tdump+2n} {vdd18}
+ {treset} {vdd18} {treset+2n} 0 {tgap} 0 {tgap+2n} {vdd18} {tsignal} {vdd18} {tsignal+2n} 0)
rramprst ramp_rst_source ramp_rst_drive 1k
xrampbuf ramp_rst_drive vss vss vdd18 vdd18 ramp_rst sky130_fd_sc_hd__buf_2

.save ramp ramp_rst clamp
.tran 10n {tend+0.4u}

.control
run
linearize ramp ramp_rst clamp
set wr_singlescale
set wr_vecnames
set wr_precision = 8
wrdata model_ramp.dat ramp ramp_rst clamp
.endc
.end
