naha-column comparator input-referred noise from a transient S-curve with seeded noise sources
.option num_threads=1

* Each input carries a seeded Gaussian source, held for noise_step, whose density equals
* the input-referred density of one comparator half from .noise. The input difference then
* steps through eleven levels, each held for hold timed decisions, and the share of
* decisions with q high against the difference gives the noise the comparator integrates.
* A noiseless pass with one period a level finds the trip point first, and the noisy
* levels are centred on it.
.param cm=0.1
* noise_step is kept off the clock's nanosecond grid: a noise breakpoint a rounding error
* away from a clock corner stops the transient.
.param noise_step=0.9713n
* Every transient point is set by the step ceiling, so the run time follows the simulated
* time. The period stays half the converter's because decisions near the trip at 0.35 V
* take up to 54 ns from the clock's fall.
.param period=200n
.param coarse_spacing=2m
.param fine_hold=7
* The noisy levels are spaced by level_sigmas times the noise that expected_window would
* give from the .noise density, so that they span 2.5 sigma either side at any common mode.
.param expected_window=1.53n
.param level_sigmas=0.5
* At a 1 ns ceiling the noiseless decisions at 0.1 V changed sign at random over 8 mV, and
* at 0.1 ns they change once.
.param step_ceiling=0.1n
.csparam cm={cm}
.csparam noise_step={noise_step}
.csparam period={period}
.csparam coarse_spacing={coarse_spacing}
.csparam expected_window={expected_window}
.csparam level_sigmas={level_sigmas}
.csparam fine_hold={fine_hold}
.csparam step_ceiling={step_ceiling}
.csparam rail={vdd}

* SET BY THE CONTROL BLOCK BETWEEN PASSES
.param hold_r=1 spacing=0 centre=0 hold=1 noise_sigma=0 source_step=1

* SUPPLIES
vvdd vdd 0 {vdd}
vvdd18 vdd18 0 {vdd18}
vvdd33 vdd33 0 {vdd33}
vvss vss 0 0

* WELL BIASES
* no row is selected, so the floor device holds the column line of the bias block
ibias vdd33 ibias 0.5u
xbias ibias biascol iramp vpb vnb biascol vdd vdd33 vss bias
cbiascol biascol vss 1p
riramp vdd18 iramp 1meg

* CLOCK AND ENABLE THROUGH THE COLUMN'S DRIVERS
* high in the first half of every period, the comparator evaluating in the low half
vclk clk_source 0 pulse(0 {vdd18} 0 2n 2n {period/2-2n} {period})
rclk clk_source clk 100
venable enable_source 0 {vdd18}
renable enable_source enable_drive 1k
xclkdrv clk vss vss vdd18 vdd18 clock sky130_fd_sc_hd__buf_2
xendrv enable_drive vss vss vdd18 vdd18 enable sky130_fd_sc_hd__buf_2

* INPUT LEVELS
* inp steps in the clock's high half, a quarter period after a period starts
vstep stair 0 pwl(0 {cm+centre-5*spacing}
+ {2*hold*period+period/4} {cm+centre-5*spacing} {2*hold*period+period/4+1n} {cm+centre-4*spacing}
+ {4*hold*period+period/4} {cm+centre-4*spacing} {4*hold*period+period/4+1n} {cm+centre-3*spacing}
+ {6*hold*period+period/4} {cm+centre-3*spacing} {6*hold*period+period/4+1n} {cm+centre-2*spacing}
+ {8*hold*period+period/4} {cm+centre-2*spacing} {8*hold*period+period/4+1n} {cm+centre-1*spacing}
+ {10*hold*period+period/4} {cm+centre-1*spacing} {10*hold*period+period/4+1n} {cm+centre}
+ {12*hold*period+period/4} {cm+centre} {12*hold*period+period/4+1n} {cm+centre+1*spacing}
+ {14*hold*period+period/4} {cm+centre+1*spacing} {14*hold*period+period/4+1n} {cm+centre+2*spacing}
+ {16*hold*period+period/4} {cm+centre+2*spacing} {16*hold*period+period/4+1n} {cm+centre+3*spacing}
+ {18*hold*period+period/4} {cm+centre+3*spacing} {18*hold*period+period/4+1n} {cm+centre+4*spacing}
+ {20*hold*period+period/4} {cm+centre+4*spacing} {20*hold*period+period/4+1n} {cm+centre+5*spacing})
vlevel setn 0 {cm}

* PRESETS
* Every other period inp sits 20 mV above the level, as the column sits above a rising
* ramp before their crossing, so that each timed decision follows one with q high.
* Without them the decision after one with q low was seen to change sign at random over
* several millivolts at 0.1 V.
vpreset stair setp pulse(-20m 0 {period+period/4} 1n 1n {period-2n} {2*period})

* SOURCES AT THE COMPARATOR INPUTS
* 1 pF behind each input stands in for its coupling capacitor and takes the kickback, and
* 20 kohm restores it between evaluations. The noise sources sit between that and the pins.
rsetp setp holdp 20k
choldp holdp vss 1p
vnoisep holdp inp dc 0 ac 1 trrandom(2 {source_step} 0 {noise_sigma} 0)
rsetn setn holdn 20k
choldn holdn vss 1p
vnoisen holdn inn dc 0 trrandom(2 {source_step} 0 {noise_sigma} 0)

* DEVICE UNDER TEST, LOADED BY THE LEVEL SHIFTER AND ITS INVERTER
xcomparator inp inn clock enable q qb vpb vnb vdd vss comparator
xshifter q qb shifted shiftedb vdd18 vss level_shifter
xload shifted vss vss vdd18 vdd18 decision sky130_fd_sc_hd__inv_1

* ESTIMATED WIRE LOADS, AS IN THE COLUMN
cw_inp inp vss 2f
cw_inn inn vss 2f
cw_q q vss 2f
cw_qb qb vss 2f
cw_clock clock vss 4f
cw_enable enable vss 3f
cw_shifted shifted vss 2f
cw_shiftedb shiftedb vss 2f

* LOOP OPENED FOR .NOISE
* Sources hold ck and ck_late high and y at its metastable level for the small-signal
* analysis, as in the noise estimate. Their series resistors are 1 ohm there and 10 Gohm
* through both transients.
vck heldck 0 {vdd}
rck heldck xcomparator.ck {hold_r}
vlate heldlate 0 {vdd}
rlate heldlate xcomparator.ck_late {hold_r}
vfb heldy 0 0.5
rfb heldy xcomparator.y {hold_r}

.control
let levels = 11
let read_delay = period - 5n
let metastable = -1
let half_density = 0
let density_10meg = 0
let density_1g = 0
set wr_singlescale
set wr_vecnames
set wr_precision = 8

* INPUT-REFERRED DENSITY OF ONE HALF
* The density is read at 100 MHz, above the flicker corner and below any pole at x.
dc vfb 0 1.05 10m
let offset = v(xcomparator.x) - v(xcomparator.y)
meas dc metastable find v(xcomparator.y) when offset=0
let const.metastable = metastable
setplot const
if metastable < 0
  echo "scurve: no metastable level of x and y at $&cm V"
  quit 1
end
alter vfb dc = $&metastable
noise v(xcomparator.x) vnoisep dec 20 1Meg 1G
rusage time
setplot previous
let density = inoise_spectrum^2
let const.half_density = density[40]
let const.density_10meg = density[20]
let const.density_1g = density[60]
setplot const
let sigma = sqrt(half_density / (2 * noise_step))
echo "metastable_v = $&metastable"
echo "half_density_v2hz = $&half_density"
echo "density_10meg_v2hz = $&density_10meg"
echo "density_1g_v2hz = $&density_1g"
let sigma_mv = 1e3 * sigma
echo "source_sigma_mv = $&sigma_mv"
let expected_sigma = sqrt(half_density / expected_window * (1 - noise_step / (3 * expected_window)))
let level_spacing = level_sigmas * expected_sigma
let spacing_mv = 1e3 * level_spacing
echo "level_spacing_mv = $&spacing_mv"

* NOISELESS PASSES
* one period a level, first coarse_spacing apart about zero, then a tenth of that about
* the first pass's trip point
alterparam hold_r = 1e10
let centre_found = 0
let pass_spacing = coarse_spacing
let pass = 0
while pass lt 2
  alterparam centre = $&centre_found
  alterparam spacing = $&pass_spacing
  reset
  save setp setn q qb
  let t_stop = 2 * levels * period
  tran 1n $&t_stop 0 $&step_ceiling
  rusage time tranpoints trantime
  let level = 0
  let low = -1
  let high = -1
  while level lt levels
    let t_at = (2 * level + 1) * period + read_delay
    meas tran decided find v(q) at=$&t_at
    meas tran other find v(qb) at=$&t_at
    if abs(decided - other) lt rail / 2
      echo "scurve: q and qb not split at the read of noiseless pass $&pass, level $&level"
      quit 1
    end
    if decided gt rail / 2
      if high lt 0
        let high = level
      end
    else
      let low = level
    end
    let level = level + 1
  end
  if high lt 1 or low ne high - 1
    echo "scurve: noiseless pass $&pass at $&cm V has no single change of q (low $&low, high $&high)"
    quit 1
  end
  let const.centre_found = centre_found + (low + high - 10) / 2 * pass_spacing
  let const.pass_spacing = pass_spacing / 10
  let const.pass = pass + 1
  setplot const
  destroy all
end
let trip_mv = 1e3 * centre_found
echo "noiseless_trip_mv = $&trip_mv"

* NOISY PASS
alterparam centre = $&centre_found
alterparam spacing = $&level_spacing
alterparam hold = $&fine_hold
alterparam noise_sigma = $&sigma
alterparam source_step = $&noise_step
reset
save setp setn q qb
let t_stop = 2 * levels * fine_hold * period
tran 5n $&t_stop 0 $&step_ceiling
rusage time tranpoints trantime
linearize q qb setp setn
wrdata scurve.dat q qb setp setn
echo "period_s $&period" > scurve_settings.txt
echo "read_s $&read_delay" >> scurve_settings.txt
echo "hold $&fine_hold" >> scurve_settings.txt
echo "levels $&levels" >> scurve_settings.txt
echo "rail_v $&rail" >> scurve_settings.txt
echo "half_density_v2hz $&half_density" >> scurve_settings.txt
echo "source_sigma_v $&sigma" >> scurve_settings.txt
echo "noise_step_s $&noise_step" >> scurve_settings.txt
echo "cm_v $&cm" >> scurve_settings.txt
echo "level_spacing_v $&level_spacing" >> scurve_settings.txt
rusage time
.endc
.end
