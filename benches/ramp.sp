naha-column ramp generator: step size and bow over a signal ramp
.option num_threads=1

.param tstep=400n trelease=4u topen=3.2u
.param tend={trelease + 288*tstep}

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
* coupling capacitor into the comparator input, which only the open clamp ties to vrst
xramp iramp ramp ramp_rst vdd18 vss ramp_gen
xcouple ramp inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xinput inn vss sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xclamp inn clamp vrst vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
vvrst vrst_source 0 0.5
rvrst vrst_source vrst 1k
cvrst vrst 0 10p

* SWITCH DRIVERS
vclamp clamp_source 0 pwl(0 {vdd18} {topen} {vdd18} {topen+2n} 0)
rclamp clamp_source clamp_drive 1k
xclampbuf clamp_drive vss vss vdd18 vdd18 clamp sky130_fd_sc_hd__buf_1
vramprst ramp_rst_source 0 pwl(0 {vdd18} {trelease} {vdd18} {trelease+2n} 0)
rramprst ramp_rst_source ramp_rst_drive 1k
xrampbuf ramp_rst_drive vss vss vdd18 vdd18 ramp_rst sky130_fd_sc_hd__buf_1

.save ramp inn ramp_rst vpb vdd iramp col
.tran 10n {tend+0.5u}

.control
run
let failed = 0

* step and bow over the ramp
* A failed meas keeps the value it had, so each one starts from a sentinel.
* The first step is left out because the reset switch's charge injection settles in it.
let trst = -1
meas tran trst when v(ramp_rst)=0.9 fall=1
if trst < 0
  let failed = 1
  let trst = 0
end
let tfirst = trst + 400n
let tlast = trst + 288*400n
if time[length(time) - 1] < tlast
  let failed = 1
end
let vfirst = -1
let vlast = -1
meas tran vfirst find v(ramp) at=tfirst
meas tran vlast find v(ramp) at=tlast
if vfirst < -0.1
  let failed = 1
end
if vlast <= vfirst
  let failed = 1
  let vlast = vfirst + 1
end
let lsb_mv = (vlast - vfirst)/287*1000
let line = vfirst + (vlast - vfirst)*(time - tfirst)/(tlast - tfirst)
let inside = (time ge tfirst) * (time le tlast)
let deviation = abs(v(ramp) - line)*inside
let bow_lsb = vecmax(deviation)*1000/lsb_mv

* bias outputs seen by the other blocks
let drop = v(vdd) - v(vpb)
let vpb_drop = -1
let iramp_v = -1
let inn_top = -1
let col_idle = -1
meas tran vpb_drop avg drop from=10u to=tlast
meas tran iramp_v avg v(iramp) from=10u to=tlast
meas tran inn_top find v(inn) at=tlast
meas tran col_idle avg v(col) from=10u to=tlast
let vpb_drop_mv = vpb_drop*1000

if failed = 0
  echo "lsb_mv = $&lsb_mv"
  echo "bow_lsb = $&bow_lsb"
  echo "ramp_top_v = $&vlast"
  echo "inn_top_v = $&inn_top"
  echo "vpb_drop_mv = $&vpb_drop_mv"
  echo "iramp_node_v = $&iramp_v"
  echo "col_idle_v = $&col_idle"
else
  echo "ramp measurement failed"
  echo "lsb_mv = 0"
  echo "bow_lsb = 999"
end
.endc
.end
