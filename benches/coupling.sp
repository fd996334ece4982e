naha-column coupling network gain match between the column and ramp sides
.option num_threads=1

* Two copies of the network with the clamps open. In copy a the column line carries
* a 1 V ac signal, in copy b the ramp does. Each coupled node is loaded by 30 fF,
* about the comparator input. The comparator sees inp - inn, so each side's gain is
* taken less what it couples into the other input.

* SUPPLIES
vvss vss 0 0
vvrst vrst 0 0.1
vclamp clamp 0 0

* COLUMN SIDE DRIVEN
vcola col_a 0 dc 1.2 ac 1
vrampa ramp_a 0 dc 0.3
xa col_a ramp_a inp_a inn_a vrst clamp vss coupling
cloadpa inp_a vss 30f
cloadna inn_a vss 30f

* RAMP SIDE DRIVEN
vcolb col_b 0 dc 1.2
vrampb ramp_b 0 dc 0.3 ac 1
xb col_b ramp_b inp_b inn_b vrst clamp vss coupling
cloadpb inp_b vss 30f
cloadnb inn_b vss 30f

.ac lin 1 100k 100k

.control
run
let gain_col = mean(vm(inp_a))
let gain_ramp = mean(vm(inn_b))
let cross_col = mean(vm(inn_a))
let cross_ramp = mean(vm(inp_b))
let differential_col = gain_col - cross_col
let differential_ramp = gain_ramp - cross_ramp
let mismatch_pct = abs(differential_col - differential_ramp)/((differential_col + differential_ramp)/2)*100
let crosstalk_ppm = max(cross_col, cross_ramp)*1e6
if gain_col > 0.5 & gain_ramp > 0.5
  echo "gain_col = $&gain_col"
  echo "gain_ramp = $&gain_ramp"
  echo "cross_col = $&cross_col"
  echo "cross_ramp = $&cross_ramp"
  echo "mismatch_pct = $&mismatch_pct"
  echo "crosstalk_ppm = $&crosstalk_ppm"
else
  echo "coupling measurement failed"
  echo "mismatch_pct = 999"
end
.endc
.end
