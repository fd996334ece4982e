naha-column: three conversions of one pixel at three flash levels
.option num_threads=1
.include $ROOT/spice/column.spice

* FLASHES
* photocurrent pulses of 5 us between rows, sized for about 10, 50 and 90 % of full scale
.param iflash1=0.4n iflash2=1.9n iflash3=3.4n
.param tflash1=4u tflash2=160u tflash3=316u
.param tstart1=10.1u tstart2=166.1u tstart3=322.1u
.param trow=148u tstep=400n

* SUPPLIES
vvdd vdd 0 {vdd}
vvdd18 vdd18 0 {vdd18}
vvdd33 vdd33 0 {vdd33}
vvss vss 0 0

* BIAS CURRENT AND RESET LEVEL
ibias vdd33 ibias 0.5u
vvrst vrst_source 0 0.3
rvrst vrst_source vrst 1k
cvrst vrst 0 10p

* CLOCK
vclk clk_source 0 pulse(0 {vdd18} 0 2n 2n 198n 400n)
rclk clk_source clk 100

* PHOTODIODE, FLASHES AND ARRAY LOAD
dpd vss pd sky130_fd_pr__diode_pw2nd_05v5 area=20 pj=18
iflash pd vss pwl(0 0 {tflash1} 0 {tflash1+10n} {iflash1} {tflash1+5u} {iflash1} {tflash1+5u+10n} 0
+ {tflash2} 0 {tflash2+10n} {iflash2} {tflash2+5u} {iflash2} {tflash2+5u+10n} 0
+ {tflash3} 0 {tflash3+10n} {iflash3} {tflash3+5u} {iflash3} {tflash3+5u+10n} 0)
carray col vss 1p

* CONTROLLER INPUTS
* rst_n for the first microsecond, then one start pulse a row
vrstn rstn_source 0 pwl(0 0 1u 0 1.01u 1)
vstart start_source 0 pwl(0 0 {tstart1} 0 {tstart1+10n} 1 {tstart1+400n} 1 {tstart1+410n} 0
+ {tstart2} 0 {tstart2+10n} 1 {tstart2+400n} 1 {tstart2+410n} 0
+ {tstart3} 0 {tstart3+10n} 1 {tstart3+400n} 1 {tstart3+410n} 0)
* the row driver resets the pixel once before the first flash
vinit init_source 0 pwl(0 0 1u 0 1.01u 1 3u 1 3.01u 0)
aclkin [clk] [d_clk] clock_in
aother [rstn_source start_source init_source] [d_rst_n d_start d_init] logic_in
adecision [decision] [d_cmp] clock_in
.model clock_in adc_bridge(in_low={vdd18/2} in_high={vdd18/2} rise_delay=1e-10 fall_delay=1e-10)
.model logic_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-10 fall_delay=1e-10)

* CONTROLLER
acontroller [d_clk d_rst_n d_start d_cmp]
+ [d_row_sel d_row_rst d_clamp d_ramp_rst d_cmp_en
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_over] controller_model
.model controller_model d_cosim(simulation="$ROOT/build/controller/controller.so" delay=1e-10)

* ROW DRIVER
arowrst [d_row_rst d_init] d_row_rst_n nor_gate
.model nor_gate d_nor(rise_delay=1e-10 fall_delay=1e-10)
arowdrv [d_row_sel d_row_rst_n] [row_sel_source row_rst_n_source] row_level
.model row_level dac_bridge(out_low=0 out_high={vdd33} t_rise=20n t_fall=20n)
rrowsel row_sel_source row_sel 2k
rrowrst row_rst_n_source row_rst_n 2k

* SWITCH DRIVES FROM THE CONTROLLER
adrive [d_clamp d_ramp_rst d_cmp_en] [clamp_source ramp_rst_source cmp_en_source] drive_level
.model drive_level dac_bridge(out_low=0 out_high={vdd18} t_rise=2n t_fall=2n)
rclamp clamp_source clamp_drive 1k
rramprst ramp_rst_source ramp_rst_drive 1k
rcmpen cmp_en_source cmp_en_drive 1k

* THE COLUMN
xcol pd col row_sel row_rst_n ibias vrst clk clamp_drive ramp_rst_drive cmp_en_drive decision
+ vdd vdd18 vdd33 vss column

* OBSERVATION
aobserve [d_clamp d_cmp_en d_valid d_over d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7]
+ [clamp_in cmp_en_in valid over code0 code1 code2 code3 code4 code5 code6 code7] observe_level
.model observe_level dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)

.save clk col decision xcol.ramp xcol.inp xcol.inn clamp_in cmp_en_in valid over
+ code0 code1 code2 code3 code4 code5 code6 code7 vdd vdd18 vdd33 i(vvdd) i(vvdd18) i(vvdd33)
.tran 20n 474u

.control
run

* power over whole conversions
let supply = -(v(vdd)*i(vvdd) + v(vdd18)*i(vvdd18) + v(vdd33)*i(vvdd33))
meas tran p1 avg supply from=10.4u to=158.4u
meas tran p2 avg supply from=166.4u to=314.4u
meas tran p3 avg supply from=322.4u to=470.4u
let power_uw = (p1 + p2 + p3) / 3 * 1e6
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
