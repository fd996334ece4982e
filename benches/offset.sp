naha-column comparator offset at two common modes, searched through the column's own drive
.option num_threads=1
.include $ROOT/spice/column.spice

* Every trial starts from an operating point with the clamp closed, so both inputs sit at
* vrst even where the clamp alone would not reach it in a step. The clamp then opens, the
* photodiode steps by delta, and the ramp runs half a step before one evaluation. The
* search halves delta until the input difference at the evaluating edge is bracketed to
* within search_step, then tries a ladder about the trip point. With kickback set, the
* search gives way to four trials at plus and minus kick_delta, each with and without the
* evaluation, and the difference between each pair is printed as the kick.
.param cm_low=0.2 cm_high=0.8
.param step_ceiling=1n
.param tolerance=1e-4
.param search_step=0.1m
.param search_span=0.2
.param kickback=0
.param kick_delta=10m
.csparam cm_low={cm_low}
.csparam cm_high={cm_high}
.csparam step_ceiling={step_ceiling}
.csparam tolerance={tolerance}
.csparam search_step={search_step}
.csparam search_span={search_span}
.csparam kickback={kickback}
.csparam kick_delta={kick_delta}
.csparam pd_level={vdd33-0.5}
.csparam logic_high={vdd18}
.csparam comparator_rail={vdd}

* SUPPLIES
vvdd vdd 0 {vdd}
vvdd18 vdd18 0 {vdd18}
vvdd33 vdd33 0 {vdd33}
vvss vss 0 0

* BIAS CURRENT AND RESET LEVEL
ibias vdd33 ibias 0.5u
vvrst vrst_source 0 {cm_low}
rvrst vrst_source vrst 1k
cvrst vrst 0 10p

* CLOCK
* a rising edge at 200 ns, and the evaluation in the low half from 400 ns
vclk clk_source 0 pulse(0 {vdd18} 200n 2n 2n 198n 400n)
rclk clk_source clk 100

* SWITCH DRIVES
* clamp opens at 20 ns, ramp_rst falls and cmp_en rises on the 200 ns edge
vclamp clamp_source 0 pwl(0 {vdd18} 20n {vdd18} 22n 0)
rclamp clamp_source clamp_drive 1k
vramprst ramp_rst_source 0 pwl(0 {vdd18} 200n {vdd18} 202n 0)
rramprst ramp_rst_source ramp_rst_drive 1k
vcmpen cmp_en_source 0 pwl(0 0 200n 0 202n {vdd18})
rcmpen cmp_en_source cmp_en_drive 1k

* PIXEL ROW AND PHOTODIODE
* The photodiode node is held through a resistor at a mid-scale level, and steps by the
* search's delta after the clamp opens.
vrowsel row_sel_source 0 {vdd33}
rrowsel row_sel_source row_sel 2k
vrowrst row_rst_n_source 0 {vdd33}
rrowrst row_rst_n_source row_rst_n 2k
xpd vss pd sky130_fd_pr__diode_pw2nd_05v5 area=42 perim=26
vpd pd_source 0 pwl(0 {vdd33-0.5} 30n {vdd33-0.5} 40n {vdd33-0.5})
rpd pd_source pd 100k
carray col vss 1p

* THE COLUMN
xcol pd col row_sel row_rst_n ibias vrst clk clamp_drive ramp_rst_drive cmp_en_drive decision
+ vdd vdd18 vdd33 vss column

.save decision xcol.inp xcol.inn xcol.xcomparator.x xcol.xcomparator.y

.control
option reltol=$&tolerance
let t_edge = 400n
let t_read = 595n
let t_stop = 600n
let t_next = 795n
let threshold = logic_high / 2
let difference = 0
let above = 0
let split = 0
let above_low = 0
let kick_with = 0
echo "cm_v kind delta_v difference_v decision split_v" > offset_trials.txt
echo "step_v $&search_step" >> offset_trials.txt
echo "vdd_v $&comparator_rail" >> offset_trials.txt

let ladder = vector(8)
let ladder[0] = 2
let ladder[1] = -2
let ladder[2] = 4
let ladder[3] = -4
let ladder[4] = 8
let ladder[5] = -8
let ladder[6] = 16
let ladder[7] = -16

let cm_index = 0
while cm_index lt 2
  let cm = cm_low
  if cm_index eq 1
    let cm = cm_high
  end
  alter @vvrst[dc] = $&cm

  * STAGES
  * 0 and 1 bracket, 2 halves, 3 ladder, 4 to 7 kick pairs, 8 done
  let stage = 0
  if kickback ne 0
    let stage = 4
  end
  let low = -search_span
  let high = search_span
  let difference_low = 0
  let difference_high = 0
  let gain = 0
  let halvings = 0
  let rung = 0
  let bracket_failed = 0

  while stage lt 8
    let delta = low
    let kind = 0
    let evaluate = 1
    if stage eq 1
      let delta = high
    end
    if stage eq 2
      let delta = (low + high) / 2
      let kind = 1
    end
    if stage eq 3
      let delta = (low + high) / 2 + ladder[rung] * search_step / gain
      let kind = 2
    end
    if stage ge 4
      let delta = kick_delta
      let kind = 3
      if stage ge 6
        let delta = -kick_delta
      end
      if stage eq 5 or stage eq 7
        let evaluate = 0
      end
    end
    let level = pd_level + delta
    alter @vpd[pwl] = [ 0 $&pd_level 30n $&pd_level 40n $&level ]
    if evaluate eq 1
      alter @vcmpen[pwl] = [ 0 0 200n 0 202n $&logic_high ]
    else
      alter @vcmpen[pwl] = [ 0 0 200n 0 202n 0 ]
    end

    * a kick pair runs on to the next evaluating edge, where what is left of the kick acts
    let trial_stop = t_stop
    if stage ge 4
      let trial_stop = t_next + 5n
    end
    tran 0.1n $&trial_stop 0 $&step_ceiling
    set trial_plot = $curplot

    * RESULTS INTO THE CONSTANT PLOT
    let input_difference = v(xcol.inn) - v(xcol.inp)
    let separation = abs(v(xcol.xcomparator.x) - v(xcol.xcomparator.y))
    meas tran trial_difference find input_difference at=$&t_edge
    meas tran trial_decision find v(decision) at=$&t_read
    meas tran trial_split max separation from=$&t_edge to=$&t_read
    let const.difference = trial_difference
    let const.above = trial_decision gt threshold
    let const.split = trial_split

    * KICK PAIRS
    * the trial with the evaluation comes first, the one without takes the difference
    if stage ge 4
      linearize v(xcol.inn) v(xcol.inp)
      set linear_plot = $curplot
      if evaluate eq 1
        let const.kick_with = v(xcol.inn) - v(xcol.inp)
      else
        set tag = low_below
        if cm_index eq 0 and stage eq 7
          set tag = low_above
        end
        if cm_index eq 1 and stage eq 5
          set tag = high_below
        end
        if cm_index eq 1 and stage eq 7
          set tag = high_above
        end
        let kick_trace = 1e3 * (const.kick_with - v(xcol.inn) + v(xcol.inp))
        meas tran kick_max max kick_trace from=$&t_edge to=$&t_read
        meas tran kick_min min kick_trace from=$&t_edge to=$&t_read
        meas tran kick_end find kick_trace at=$&t_next
        echo "kick_max_mv_$tag = $&kick_max"
        echo "kick_min_mv_$tag = $&kick_min"
        echo "kick_end_mv_$tag = $&kick_end"
      end
      setplot const
      destroy $linear_plot
    end
    setplot const
    destroy $trial_plot
    echo "$&cm $&kind $&delta $&difference $&above $&split" >> offset_trials.txt

    * NEXT TRIAL
    if stage eq 0
      let difference_low = difference
      let above_low = above
      let stage = 1
    else
      if stage eq 1
        let difference_high = difference
        let gain = (difference_low - difference_high) / (high - low)
        let stage = 2
        if above_low eq 0 or above eq 1
          let stage = 8
          let bracket_failed = 1
        end
      else
        if stage eq 2
          if above eq 1
            let low = delta
            let difference_low = difference
          else
            let high = delta
            let difference_high = difference
          end
          let halvings = halvings + 1
          if difference_low - difference_high le search_step
            let stage = 3
          end
          if halvings ge 16
            let stage = 3
          end
        else
          if stage eq 3
            let rung = rung + 1
            if rung ge 8
              let stage = 8
            end
          else
            let stage = stage + 1
          end
        end
      end
    end
  end

  * change_mv needs both common modes, so a failed bracket at the lower one ends the run
  let cm_index = cm_index + 1
  if bracket_failed eq 1
    let cm_index = 2
  end
end
echo "end" >> offset_trials.txt
rusage time
.endc
.end
