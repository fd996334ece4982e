naha-column level shifter delay from q to its loaded output
.option num_threads=1

* q and qb come from the comparator's output latch, two nand2_1 cells on vdd,
* set at 20 ns and reset at 100 ns through 1 kohm. Each pulse lasts 30 ns because
* the latch's hvt pull-ups take several ns to flip it at slow. Each delay starts
* at the latch output that moves first (q rising, then qb rising).
.param tend=160n

* SUPPLIES
vvdd vdd 0 {vdd}
vvdd18 vdd18 0 {vdd18}
vvss vss 0 0

* OUTPUT LATCH OF THE COMPARATOR
vset set_source 0 pwl(0 {vdd} 20n {vdd} 21n 0 50n 0 51n {vdd})
vreset reset_source 0 pwl(0 0 5n 0 6n {vdd} 100n {vdd} 101n 0 130n 0 131n {vdd})
rset set_source setb 1k
rreset reset_source resetb 1k
xlatchq setb qb vss vss vdd vdd q sky130_fd_sc_hd__nand2_1
xlatchqb resetb q vss vss vdd vdd qb sky130_fd_sc_hd__nand2_1

* DEVICE UNDER TEST AND ITS LOAD IN THE COLUMN
xshifter q qb shifted shiftedb vdd18 vss level_shifter
xload shifted vss vss vdd18 vdd18 decision sky130_fd_sc_hd__inv_1

.save q qb shifted shiftedb vdd vdd18
.tran 20p {tend}

.control
run
let rise = -1
let fall = -1
let low_mid = v(vdd)[0]/2
let high_mid = v(vdd18)[0]/2
meas tran rise trig v(q) val=$&low_mid rise=1 targ v(shifted) val=$&high_mid rise=1
meas tran fall trig v(qb) val=$&low_mid rise=1 targ v(shifted) val=$&high_mid fall=1
if rise > 0 & fall > 0
  let rise_ns = rise*1e9
  let fall_ns = fall*1e9
  let delay_ns = max(rise_ns, fall_ns)
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
  echo "delay_ns = $&delay_ns"
else
  echo "level shifter measurement failed"
  echo "delay_ns = 999"
end
.endc
.end
