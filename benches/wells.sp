naha-column well biases and well current of the comparator while it converts
.option num_threads=1
.param cm={0.5*vdd}

* SUPPLIES
vvdd vdd 0 {vdd}
vvdd18 vdd18 0 {vdd18}
vvdd33 vdd33 0 {vdd33}
vvss vss 0 0

* BIAS BLOCK
* no row is selected, so the floor device holds the column line of the bias block
ibias vdd33 ibias 0.5u
xbias ibias biascol iramp vpb vnb biascol vdd vdd33 vss bias
cbiascol biascol vss 1p
riramp vdd18 iramp 1meg

* WELL CURRENT SENSES
* the comparator's n-wells sink into vpb and its p-well sources out of vnb
vsensep vpb vpb_well 0
vsensen vnb_well vnb 0

* CLOCK AND ENABLE THROUGH THE COLUMN'S DRIVERS
vclk clk_source 0 pulse(0 {vdd18} 0 2n 2n 198n 400n)
rclk clk_source clk 100
venable enable_source 0 pwl(0 0 0.3u 0 0.302u {vdd18})
renable enable_source enable_drive 1k
xclkdrv clk vss vss vdd18 vdd18 clock sky130_fd_sc_hd__buf_2
xendrv enable_drive vss vss vdd18 vdd18 enable sky130_fd_sc_hd__buf_2

* INPUTS
* 2 mV about mid-scale, the sign changing every period so that both nodes win in turn
vinn inn 0 {cm}
vinp inp 0 pulse({cm-2m} {cm+2m} 0 1n 1n 399n 800n)

* DEVICE UNDER TEST
xcomparator inp inn clock enable q qb vpb_well vnb_well vdd vss comparator
xshifter q qb shifted shiftedb vdd18 vss level_shifter
cw_q q vss 2f
cw_qb qb vss 2f

.save vdd vpb vnb i(vsensep) i(vsensen) q
.tran 0.5n 4.4u

.control
run
let failed = 0
if time[length(time) - 1] < 4.39u
  let failed = 1
end

* averages over five whole periods after the first evaluations
let nwell = -1
let pwell = -1
let vpb_avg = -1
let vnb_avg = -1
let margin = -1
let supply = -1
meas tran nwell avg i(vsensep) from=2.4u to=4.4u
meas tran pwell avg i(vsensen) from=2.4u to=4.4u
meas tran vpb_avg avg v(vpb) from=2.4u to=4.4u
meas tran vnb_avg avg v(vnb) from=2.4u to=4.4u
let difference = v(vpb) - v(vnb)
meas tran margin min difference from=2.4u to=4.4u
meas tran supply avg v(vdd) from=2.4u to=4.4u
if vpb_avg < 0
  let failed = 1
end

let nwell_bias_v = supply - vpb_avg
let pwell_bias_v = vnb_avg
let well_margin_v = margin
let well_current_ua = (abs(nwell) + abs(pwell))*1e6

if failed = 0
  echo "nwell_bias_v = $&nwell_bias_v"
  echo "pwell_bias_v = $&pwell_bias_v"
  echo "well_margin_v = $&well_margin_v"
  echo "well_current_ua = $&well_current_ua"
else
  echo "well bias measurement failed"
end
.endc
.end
