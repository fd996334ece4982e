* the including deck defines iflash (pd to vss) and vstart (start_source)

* The default gmin of 1 pS across the photodiode would droop the column by about 96 mV/ms,
* more than the diode's own leakage below about 50 C.
.option gmin=1e-15

.param vrst=0.1

* SUPPLIES
vvdd vdd 0 {vdd}
vvdd18 vdd18 0 {vdd18}
vvdd33 vdd33 0 {vdd33}
vvss vss 0 0

* BIAS CURRENT AND RESET LEVEL
ibias vdd33 ibias 0.5u
vvrst vrst_source 0 {vrst}
rvrst vrst_source vrst 1k
cvrst vrst 0 10p

* CLOCK
vclk clk_source 0 pulse(0 {vdd18} 0 2n 2n 198n 400n)
rclk clk_source clk 100

* PHOTODIODE AND ARRAY LOAD
xpd vss pd sky130_fd_pr__diode_pw2nd_05v5 area=42 perim=26
carray col vss 1p

* CONTROLLER INPUTS
* rst_n for the first microsecond
vrstn rstn_source 0 pwl(0 0 1u 0 1.01u 1)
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

