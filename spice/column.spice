* naha-column: one column, pixel to decision

.subckt column pd col row_sel row_rst_n ibias vrst clk clamp_in ramp_rst_in cmp_en_in decision
+ vdd vdd18 vdd33 vss

* PIXEL AND COLUMN LINE
xpixel pd col row_sel row_rst_n vdd33 vss pixel3t
xbias ibias col iramp vpb vnb col vdd vdd33 vss bias

* RAMP
xramp iramp ramp ramp_reset vdd18 vss ramp_gen

* COUPLING AND CLAMP
xcoupling col ramp inp inn vrst clamp vss coupling

* SWITCH AND CLOCK DRIVERS
xclampdrv clamp_in vss vss vdd18 vdd18 clamp sky130_fd_sc_hd__buf_2
xrampdrv ramp_rst_in vss vss vdd18 vdd18 ramp_reset sky130_fd_sc_hd__buf_2
xendrv cmp_en_in vss vss vdd18 vdd18 enable sky130_fd_sc_hd__buf_2
xclkdrv clk vss vss vdd18 vdd18 clock sky130_fd_sc_hd__buf_2

* COMPARATOR AND LEVEL SHIFTER
xcomparator inp inn clock enable q qb vpb vnb vdd vss comparator
xshifter q qb shifted shiftedb vdd18 vss level_shifter

* the decision reads 1 when the ramp is above the column side
xoutinv shifted vss vss vdd18 vdd18 decision sky130_fd_sc_hd__inv_1

* ESTIMATED WIRE LOADS
* none on inp, inn, shifted and shiftedb, which the drawn blocks carry when extracted
cw_col col vss 5f
cw_ramp ramp vss 5f
cw_q q vss 2f
cw_qb qb vss 2f
cw_clamp clamp vss 4f
cw_reset ramp_reset vss 3f
cw_enable enable vss 3f
cw_clock clock vss 4f
cw_decision decision vss 2f
.ends column
