controller cosimulation smoke test

* The library path is relative, so ngspice must run from the repository root.

* BENCH SOURCES
vclk clk 0 pulse(0 1.8 100n 2n 2n 198n 400n)
vrst rst_n 0 pwl(0 0 1u 0 1.002u 1.8)
vstart start 0 pwl(0 0 2u 0 2.002u 1.8 200u 1.8 200.002u 0)

* CONTROLLER
ain_clk [clk] [clk_d] input_bridge
ain_rst [rst_n] [rst_n_d] input_bridge
ain_start [start] [start_d] input_bridge
ain_cmp [cmp] [cmp_d] input_bridge

acontroller [clk_d rst_n_d start_d cmp_d]
+ [row_sel_d row_rst_d clamp_d ramp_rst_d cmp_en_d
+  code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d over_d]
+ controller_model
.model controller_model d_cosim simulation="build/controller/controller.so" delay=100p

aout [row_sel_d row_rst_d clamp_d ramp_rst_d cmp_en_d
+  code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d over_d]
+ [row_sel row_rst clamp ramp_rst cmp_en
+  code7 code6 code5 code4 code3 code2 code1 code0 valid over]
+ output_bridge

.model input_bridge adc_bridge in_low=0.6 in_high=1.2 rise_delay=100p fall_delay=100p
.model output_bridge dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=2n t_fall=2n

* RAMP
* 2.5 nA into 1 pF gives 1 mV a step.
iramp 0 ramp dc 2.5n
cramp ramp 0 1p
.ic v(ramp)=0
sreset ramp 0 ramp_rst 0 reset_switch
.model reset_switch sw vt=0.9 vh=0.1 ron=1k roff=1e12

* COLUMN LEVELS
* The reset ramp crosses at count 16. The signal ramp crosses at count 116
* in the first row and never in the second, which reads 255 with over.
aclamp_n clamp_d clamp_n gate_inverter
asecond clamp_n row_rst_d null clamp_d second null flag_ff
arow_two one valid_d null null row_two null flag_ff
apullup one pullup
aoverexposed [second row_two] overexposed gate_and

alevel [second overexposed] [level_signal level_over] level_bridge
.model level_bridge dac_bridge out_low=0 out_high=100m out_undef=0 t_rise=1n t_fall=1n
* Both level_bridge outputs swing 0.1 V, so the overexposed step is scaled by 4.
blevel level 0 v = 16m + v(level_signal) + 4*v(level_over)

* COMPARATOR
* The latch evaluates in the low half of every enabled step and holds its
* decision while cmp_en is low, like the NAND2 comparator. Its decision
* arrives 100 ns after the falling edge, inside the 200 ns low half.
aclk_n clk_d clk_n gate_inverter
aevaluate [clk_n cmp_en_d] evaluate gate_and
acompare [%vd(ramp level)] [above] compare_bridge
alatch above evaluate null null decision null latch_ff
adecision [decision] [cmp] output_bridge

.model compare_bridge adc_bridge in_low=-10u in_high=10u rise_delay=100p fall_delay=100p
.model gate_inverter d_inverter rise_delay=100p fall_delay=100p
.model gate_and d_and rise_delay=100p fall_delay=100p
.model flag_ff d_dff clk_delay=100p set_delay=100p reset_delay=100p ic=0 rise_delay=100p fall_delay=100p
.model latch_ff d_dff clk_delay=100n set_delay=100p reset_delay=100p ic=0 rise_delay=100p fall_delay=100p
.model pullup d_pullup load=0

.control
set num_threads=1
tran 20n 310u

* ROW RESULTS
* Every measure starts from a sentinel, because a failed meas keeps an old value.
let row = 1
while row le 2
  let code = 0
  let weight = 1
  let bit = 0
  while bit lt 8
    let level = -1
    meas tran level find v(code$&bit) when v(valid)=0.9 fall=$&row
    if level lt 0
      let code = -1000
    end
    if level gt 0.9
      let code = code + weight
    end
    let weight = 2 * weight
    let bit = bit + 1
  end
  let level = -1
  meas tran level find v(over) when v(valid)=0.9 fall=$&row
  let flag = -1
  if level ge 0
    let flag = level gt 0.9
  end
  echo "code_row$&row = $&code"
  echo "over_row$&row = $&flag"
  let row = row + 1
end

* VALID PULSES
let area = -1
meas tran area integ v(valid) from=0 to=310u
let valid_clocks = area / (1.8 * 400n)
echo "valid_clocks = $&valid_clocks"
.endc

.end
