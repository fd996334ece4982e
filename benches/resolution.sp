naha-column comparator resolution at 2 mV overdrive, driven through the pixel's follower and ramp_gen
.option num_threads=1
.include $ROOT/spice/column.spice
.include $ROOT/build/netlist/pixel3t.spice
.include $ROOT/build/netlist/ramp_gen.spice

* The comparator configuration lists neither the pixel nor ramp_gen as a cell, so the deck
* reads their schematics itself. Where they are cells, signoff takes its own copies.

* The default gmin of 1 pS across the photodiode would droop the column by about 96 mV/ms.
.option gmin=1e-15

* The clamp sets both comparator inputs to the common mode cm_frac*vdd. Four decisions
* follow, one a clock period: a 20 mV preset low, +2 mV (q must rise), a 20 mV preset
* high, -2 mV (q must fall). The presets make each timed decision a change of q.
*
* Overdrive is inp - inn at the evaluating edge with the comparator idle. The clamp alone
* cannot be trusted to zero the inputs here: at slow and cm = vdd its gate has about
* 0.67 V of drive, and the 6 mV lift of the column at the pixel's reset release stays on
* inp. Where the clamp settles, inp - inn is the change of col - ramp since the clamp
* opened, less about 3 % that the comparator's input capacitance takes, so the row keeps
* the meaning it had with fixed sources behind the coupling network. ramp_gen runs from before
* the clamp opens, so the ramp side is its current source on 1 pF and keeps every kick, as
* in a conversion. The column side is the pixel's follower into the 0.5 uA load and 1 pF
* array, with its gate node pd floating on its own capacitance. A current into pd makes
* the steps and moves the column with the ramp, so each window holds its overdrive. That
* current is set before the timed run by passes with the comparator idle, each reading
* inp - inn at every evaluating edge and window end and correcting the charge, because
* the follower's gain, the capacitance of pd and the ramp's slope all move with the
* corner. The deck records the overdrive reached, and the post fails a window off by more
* than 50 uV.
.param cm={cm_frac*vdd}
.param tend=5u
.csparam pd_capacitance=30f   $ a first guess, which the passes correct
.csparam logic_high={vdd18}
.csparam tolerance=20u   $ V, largest error at which the passes stop

* SUPPLIES
vvdd vdd 0 {vdd}
vvdd18 vdd18 0 {vdd18}
vvdd33 vdd33 0 {vdd33}
vvss vss 0 0

* BIAS CURRENT AND RESET LEVEL
ibias vdd33 ibias 0.5u
vvrst vrst_source 0 {cm}
rvrst vrst_source vrst 1k
cvrst vrst 0 10p

* CLOCK
vclk clk_source 0 pulse(0 {vdd18} 0 2n 2n 198n 400n)
rclk clk_source clk 100

* SWITCH DRIVES
* ramp_rst falls at 2.9 us and the clamp opens at 3 us, so the ramp's start is clamped out
vclamp clamp_source 0 pwl(0 {vdd18} 3u {vdd18} 3.002u 0)
rclamp clamp_source clamp_drive 1k
vramprst ramp_rst_source 0 pwl(0 {vdd18} 2.9u {vdd18} 2.902u 0)
rramprst ramp_rst_source ramp_rst_drive 1k
vcmpen cmp_en_source 0 pwl(0 0 3.1u 0 3.102u {vdd18})
rcmpen cmp_en_source cmp_en_drive 1k

* PIXEL ROW AND PHOTODIODE
* the pixel is reset until 2 us, then pd floats at its reset level
vrowsel row_sel_source 0 {vdd33}
rrowsel row_sel_source row_sel 2k
vrowrst row_rst_n_source 0 pwl(0 0 2u 0 2.02u {vdd33})
rrowrst row_rst_n_source row_rst_n 2k
xpd vss pd sky130_fd_pr__diode_pw2nd_05v5 area=42 perim=26
ipd 0 pd pwl(0 0 1 0)
carray col vss 1p

* EXPECTED CHANGE OF q IN EACH EVALUATION
* 1 rising, -1 falling, 0 a preset that is not timed
vexpect expect 0 pwl(0 0 3.7u 0 3.71u 1 4.1u 1 4.11u 0 4.5u 0 4.51u -1)

* THE COLUMN
xcol pd col row_sel row_rst_n ibias vrst clk clamp_drive ramp_rst_drive cmp_en_drive decision
+ vdd vdd18 vdd33 vss column

.save col xcol.ramp xcol.clock xcol.q xcol.qb xcol.inp xcol.inn expect
.tran 0.1n {tend}

.control
* STEPS AND MEASURING POINTS
* segment k starts at start[k] with a 10 ns step, evaluates at its edge and is read again
* at the window's end, 200 ns later
let start = vector(5)
let start[0] = 3.05e-6
let start[1] = 3.65e-6
let start[2] = 4.05e-6
let start[3] = 4.45e-6
let start[4] = 5e-6
let target = vector(4)
let target[0] = -20e-3
let target[1] = 2e-3
let target[2] = 20e-3
let target[3] = -2e-3
let point_time = vector(8)
let point_target = vector(8)
let k = 0
while k lt 4
  let point_time[2 * k] = 3.4e-6 + 0.4e-6 * k
  let point_time[2 * k + 1] = 3.6e-6 + 0.4e-6 * k
  let point_target[2 * k] = target[k]
  let point_target[2 * k + 1] = target[k]
  let k = k + 1
end
let window = 200e-9
let pulse = 10e-9

* pd levels wanted at the points, and what each pass gave
let level = vector(8) * 0
let drift = vector(8) * 0
let reached = vector(8) * 0
let error = vector(8) * 0
let current = vector(8) * 0
let gain = 0.82
let largest = 1

* IDLE PASSES
* the first pass gives the drift alone, the second the gain, the rest correct the levels
alter @vcmpen[pwl] = [ 0 0 1 0 ]
let pass = 0
let done = 0
while done eq 0
  * a 10 ns pulse of charge for each step, then a steady current for the slope
  let previous = 0
  let previous_segment = 0
  let k = 0
  while k lt 4
    let slope = (level[2 * k + 1] - level[2 * k]) / window
    let first = level[2 * k] + slope * (start[k] + pulse - point_time[2 * k])
    let segment = pd_capacitance * slope
    let charge = pd_capacitance * (first - previous)
    let current[2 * k] = (charge - 0.25e-9 * (previous_segment + segment)) / 9.5e-9
    let current[2 * k + 1] = segment
    let previous = level[2 * k] + slope * (start[k + 1] - point_time[2 * k])
    let previous_segment = segment
    let k = k + 1
  end
  let i0 = current[0]
  let i1 = current[1]
  let i2 = current[2]
  let i3 = current[3]
  let i4 = current[4]
  let i5 = current[5]
  let i6 = current[6]
  let i7 = current[7]
  alter @ipd[pwl] = [ 0 0 3.05e-6 0 3.0505e-6 $&i0 3.0595e-6 $&i0 3.06e-6 $&i1 3.65e-6 $&i1 3.6505e-6 $&i2 3.6595e-6 $&i2 3.66e-6 $&i3 4.05e-6 $&i3 4.0505e-6 $&i4 4.0595e-6 $&i4 4.06e-6 $&i5 4.45e-6 $&i5 4.4505e-6 $&i6 4.4595e-6 $&i6 4.46e-6 $&i7 5e-6 $&i7 ]

  tran 2n 4.81u
  set pass_plot = $curplot
  * read in the pass's own plot, then kept in the constants
  let drive = v(xcol.inp) - v(xcol.inn)
  let values = vector(8) * 0
  let point = 0
  while point lt 8
    let t_point = point_time[point]
    meas tran drive_point find drive at=$&t_point
    let values[point] = drive_point
    let point = point + 1
  end
  let const.reached = values
  setplot const
  destroy $pass_plot

  if pass eq 0
    let drift = reached
    let level = point_target / gain
  else
    if pass eq 1
      let gain = (reached[4] - drift[4]) / level[4]
      let level = (point_target - drift) / gain
    else
      let error = point_target - reached
      let largest = vecmax(abs(error))
      if largest lt tolerance or pass ge 11
        let done = 1
      else
        let level = level + error / gain
      end
    end
  end
  let pass = pass + 1
end
echo "idle passes $&pass, largest error $&largest V, gain from pd to inp - inn $&gain"

* TIMED RUN
alter @vcmpen[pwl] = [ 0 0 3.1u 0 3.102u $&logic_high ]
run
let drive = v(xcol.inp) - v(xcol.inn)

* DRIVE RECORD
* inp - inn at each point, idle and timed
echo "time_s target_v idle_v timed_v" > resolution_drive.txt
let point = 0
while point lt 8
  let t_point = point_time[point]
  let t_target = point_target[point]
  let t_reached = reached[point]
  meas tran drive_point find drive at=$&t_point
  let timed = drive_point
  echo "$&t_point $&t_target $&t_reached $&timed" >> resolution_drive.txt
  let point = point + 1
end

linearize xcol.clock xcol.q xcol.qb expect xcol.inp xcol.inn col xcol.ramp
let clock = v(xcol.clock)
let q = v(xcol.q)
let qb = v(xcol.qb)
let inp = v(xcol.inp)
let inn = v(xcol.inn)
let ramp = v(xcol.ramp)
set wr_singlescale
set wr_vecnames
set wr_precision = 8
wrdata resolution.dat clock q qb expect inp inn col ramp
.endc
.end
