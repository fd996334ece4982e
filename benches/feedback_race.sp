naha-column comparator: input against feedback current at the late clock's rising edge
.option num_threads=1

* x and y are held at vnode_frac*vdd, where they sit when ck_late rises, and the input
* gates see cm plus or minus half of dv. late_frac*vdd on the feedback gates' clock pins
* stands for a late clock caught partway up its edge. The unit counts are those of
* xschem/comparator.py.
.param cm=0.2 vnode_frac=0.9 late_frac=1 dv=0

* SUPPLIES
vvdd vdd 0 {vdd}
vvdd18 vdd18 0 {vdd18}
vvdd33 vdd33 0 {vdd33}
vvss vss 0 0

* WELL BIASES FROM THE BIAS BLOCK
ibias vdd33 ibias 0.5u
xbias ibias biascol iramp vpb vnb biascol vdd vdd33 vss bias
cbiascol biascol vss 1p
riramp vdd18 iramp 1meg

* NODES AND INPUTS
vx x 0 {vnode_frac*vdd}
vy y 0 {vnode_frac*vdd}
vinp inp 0 {cm+dv/2}
vinn inn 0 {cm-dv/2}
vlate late 0 {late_frac*vdd}

* INPUT GATES, CLOCK HIGH
xi1_0 inp vdd vss vss vpb vdd x sky130_fd_sc_hd__nand2_1
xi2_0 inn vdd vss vss vpb vdd y sky130_fd_sc_hd__nand2_1
xi1_1 inp vdd vss vss vpb vdd x sky130_fd_sc_hd__nand2_1
xi2_1 inn vdd vss vss vpb vdd y sky130_fd_sc_hd__nand2_1
xi1_2 inp vdd vss vss vpb vdd x sky130_fd_sc_hd__nand2_1
xi2_2 inn vdd vss vss vpb vdd y sky130_fd_sc_hd__nand2_1
xi1_3 inp vdd vss vss vpb vdd x sky130_fd_sc_hd__nand2_1
xi2_3 inn vdd vss vss vpb vdd y sky130_fd_sc_hd__nand2_1
xi1_4 inp vdd vss vss vpb vdd x sky130_fd_sc_hd__nand2_1
xi2_4 inn vdd vss vss vpb vdd y sky130_fd_sc_hd__nand2_1
xi1_5 inp vdd vss vss vpb vdd x sky130_fd_sc_hd__nand2_1
xi2_5 inn vdd vss vss vpb vdd y sky130_fd_sc_hd__nand2_1

* FEEDBACK GATES, CK_LATE HIGH, IN THE ISOLATED P-WELL
xi3_0 late y vss vnb vpb vdd x sky130_fd_sc_hd__nand2_1
xi4_0 late x vss vnb vpb vdd y sky130_fd_sc_hd__nand2_1
xi3_1 late y vss vnb vpb vdd x sky130_fd_sc_hd__nand2_1
xi4_1 late x vss vnb vpb vdd y sky130_fd_sc_hd__nand2_1
xi3_2 late y vss vnb vpb vdd x sky130_fd_sc_hd__nand2_1
xi4_2 late x vss vnb vpb vdd y sky130_fd_sc_hd__nand2_1
xi3_3 late y vss vnb vpb vdd x sky130_fd_sc_hd__nand2_1
xi4_3 late x vss vnb vpb vdd y sky130_fd_sc_hd__nand2_1
xi3_4 late y vss vnb vpb vdd x sky130_fd_sc_hd__nand2_1
xi4_4 late x vss vnb vpb vdd y sky130_fd_sc_hd__nand2_1
xi3_5 late y vss vnb vpb vdd x sky130_fd_sc_hd__nand2_1
xi4_5 late x vss vnb vpb vdd y sky130_fd_sc_hd__nand2_1
xi3_6 late y vss vnb vpb vdd x sky130_fd_sc_hd__nand2_1
xi4_6 late x vss vnb vpb vdd y sky130_fd_sc_hd__nand2_1
xi3_7 late y vss vnb vpb vdd x sky130_fd_sc_hd__nand2_1
xi4_7 late x vss vnb vpb vdd y sky130_fd_sc_hd__nand2_1
xi3_8 late y vss vnb vpb vdd x sky130_fd_sc_hd__nand2_1
xi4_8 late x vss vnb vpb vdd y sky130_fd_sc_hd__nand2_1
xi3_9 late y vss vnb vpb vdd x sky130_fd_sc_hd__nand2_1
xi4_9 late x vss vnb vpb vdd y sky130_fd_sc_hd__nand2_1
xi3_10 late y vss vnb vpb vdd x sky130_fd_sc_hd__nand2_1
xi4_10 late x vss vnb vpb vdd y sky130_fd_sc_hd__nand2_1
xi3_11 late y vss vnb vpb vdd x sky130_fd_sc_hd__nand2_1
xi4_11 late x vss vnb vpb vdd y sky130_fd_sc_hd__nand2_1
xi3_12 late y vss vnb vpb vdd x sky130_fd_sc_hd__nand2_1
xi4_12 late x vss vnb vpb vdd y sky130_fd_sc_hd__nand2_1
xi3_13 late y vss vnb vpb vdd x sky130_fd_sc_hd__nand2_1
xi4_13 late x vss vnb vpb vdd y sky130_fd_sc_hd__nand2_1
xi3_14 late y vss vnb vpb vdd x sky130_fd_sc_hd__nand2_1
xi4_14 late x vss vnb vpb vdd y sky130_fd_sc_hd__nand2_1
xi3_15 late y vss vnb vpb vdd x sky130_fd_sc_hd__nand2_1
xi4_15 late x vss vnb vpb vdd y sky130_fd_sc_hd__nand2_1

.control
op
* current each node's gates take from it: the feedback pull-down less the input pull-up
* reset reloads the circuit and drops its vectors, so the first operating point is kept in variables
let sink_x = -i(vx)
let sink_y = -i(vy)
let wells_p = v(vpb)
let wells_n = v(vnb)
set sink_x_a = "$&sink_x"
set sink_y_a = "$&sink_y"
set vpb_a = "$&wells_p"
set vnb_a = "$&wells_n"
alterparam dv=1m
reset
op
let step_x = -i(vx)
let step_y = -i(vy)
* the input's transconductance onto the difference of the two nodes' currents
let gm = ((step_x - step_y) - ($sink_x_a - $sink_y_a)) / 0.001
let race_offset_mv = -1e3 * ($sink_x_a - $sink_y_a) / gm
let sink_ua = 1e6 * $sink_x_a
let gm_us = 1e6 * gm
let vpb_v = $vpb_a
let vnb_v = $vnb_a
echo "sink_ua = $&sink_ua"
echo "gm_us = $&gm_us"
echo "race_offset_mv = $&race_offset_mv"
echo "vpb_v = $&vpb_v"
echo "vnb_v = $&vnb_v"
.endc
.end
