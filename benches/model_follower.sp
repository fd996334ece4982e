naha-column model: source follower transfer and column droop
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.option num_threads=1
* keep gmin far below the photodiode's own leakage
.option gmin=1e-15

* The pixel is reset until 2 us and its row stays selected. The column holds the dark
* level to 12 us, which gives the droop, and twelve flashes of 1.86 fC then lower the
* photodiode in steps to about 1.2 times full scale, each level held for 1.5 us.
.param iflash=3.72n tflash=0.5u thold=1.5u tfirst=12u

* SUPPLIES
vvdd vdd 0 {vdd}
vvdd18 vdd18 0 {vdd18}
vvdd33 vdd33 0 {vdd33}
vvss vss 0 0

* BIAS AND COLUMN LINE
ibias vdd33 ibias 0.5u
xbias ibias col iramp vpb vnb col vdd vdd33 vss bias
carray col vss 1p

* ramp generator as the load of iramp, held in reset
xramp iramp ramp ramp_rst vdd18 vss ramp_gen
vramprst ramp_rst 0 {vdd18}

* PIXEL AND PHOTODIODE
xpixel pd col row_sel row_rst_n vdd33 vss pixel3t
xdiode vss pd sky130_fd_pr__diode_pw2nd_05v5 area=42 perim=26
iflash pd vss pulse(0 {iflash} {tfirst} 10n 10n {tflash-10n} {tflash+thold})

* ROW DRIVER
vrowrst row_rst_n_source 0 pwl(0 0 2u 0 2.02u {vdd33})
rrowrst row_rst_n_source row_rst_n 2k
vrowsel row_sel_source 0 {vdd33}
rrowsel row_sel_source row_sel 2k

.save pd col
.tran 5n {tfirst + 12*(tflash+thold)}

.control
run
linearize pd col
set wr_singlescale
set wr_vecnames
set wr_precision = 9
wrdata model_follower.dat pd col
.endc
.end
