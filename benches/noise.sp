naha-column input-referred noise of both samples, an estimate from .noise
.option num_threads=1
* keep gmin far below the photodiode's own leakage
.option gmin=1e-15

* This is an estimate. ngspice has no periodic noise analysis, so the figure leaves out:
* noise folded by the clocked comparator and the sampling of the column, the comparator's
* regeneration, kickback, and the clamp's kT/C (sampled once a row and common to both
* samples, so it cancels). The comparator is taken as a linear input stage integrating for
* comparator_window, and correlated double sampling as a 128 us difference of two samples.
* Quantization is excluded.

* The window is the one that the transient S-curve of the comparator gives at 0.1 V and
* typical (scurve bench, 88 timed decisions), with about 50 % uncertainty from their count.
.param comparator_window=1.53n
.csparam comparator_window={comparator_window}

* SUPPLIES
vvdd vdd 0 {vdd}
vvdd18 vdd18 0 {vdd18}
vvdd33 vdd33 0 {vdd33}
vvss vss 0 0

* COLUMN READOUT
* The reset switch is held on to keep pd at its reset level. Its own noise is taken out of
* the column sum and counted as reset kT/C instead.
ibias vdd33 ibias 0.5u
xbias ibias col iramp vpb vnb col vdd vdd33 vss bias
carray col vss 1p
xpixel pd col row_sel row_rst_n vdd33 vss pixel3t
xdiode vss pd sky130_fd_pr__diode_pw2nd_05v5 area=42 perim=26
iflash pd vss dc 0 ac 1
vrowsel row_sel 0 {vdd33}
vrowrst row_rst_n 0 0

* RAMP IN RESET, WITH ITS LOAD
xramp iramp ramp ramp_rst vdd18 vss ramp_gen
vramprst ramp_rst 0 {vdd18}
iprobe vss ramp dc 0 ac 0
xcouple ramp inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xinput inn vss sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xclamp inn vss vrst vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
vvrst vrst 0 0.1

* RAMP CURRENT
* A second bias and ramp generator, with the ramp held at mid-ramp so that .noise sees the
* output current. The current-controlled source only reads that current out as a voltage.
ibiasramp vdd33 ibiasramp 0.5u
xbiasramp ibiasramp colramp irampsource vpbramp vnbramp colramp vdd vdd33 vss bias
carrayramp colramp vss 1p
xrampsource irampsource rampheld ramp_rst_off vdd18 vss ramp_gen
vrampoff ramp_rst_off 0 0
vhold rampheld 0 0.3 ac 1
hsense rampcurrent 0 vhold 1

* COMPARATOR, LOOP OPENED
* The comparator is the schematic's own. ck and ck_late are held high, as while it
* regenerates, and y is held at the metastable level found by a sweep, so the feedback
* gates onto x see a fixed input and the loop is open for the small-signal analysis. The
* input-referred noise of the x half is then that of the y half as well.
vcm cm 0 0.5 ac 1
vcmn cmn 0 0.5
vclock clock 0 0
venable enable 0 {vdd18}
xcomparator cm cmn clock enable q qb vpb vnb vdd vss comparator
vck xcomparator.ck 0 {vdd}
vlate xcomparator.ck_late 0 {vdd}
vfb xcomparator.y 0 0.5

.control
let kelvin = $temp + 273.15
let kt = 1.380649e-23*kelvin
let dt_cds = 128u
let t_reset_ramp = 32*400n
let t_signal_ramp = 288*400n
let coupling_gain = 1/(1 + 30f/1p)

* SELECT ON-RESISTANCE
op
let ron = 1/@m.xpixel.xm3.msky130_fd_pr__nfet_g5v0d10v5[gds]
set ron_value = "$&ron"

* FOLLOWER GAIN AND NODE CAPACITANCES
* pd is driven by the flash source alone, then the ramp node by its probe alone
ac dec 20 1 10G
let gain = mag(v(col)/v(pd))
let gain_dc = gain[0]
let capacitance = abs(imag(1/v(pd)))/(2*pi*frequency)
let cpd = -1
meas ac cpd find capacitance at=1Meg
set gain_value = "$&gain_dc"
set cpd_value = "$&cpd"
alter @iflash[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 10G
let capacitance = abs(imag(1/v(ramp)))/(2*pi*frequency)
let cramp = -1
meas ac cramp find capacitance at=1Meg
set cramp_value = "$&cramp"
alter @iprobe[acmag] = 0
alter @iflash[acmag] = 1

* RESET NOISE
* Hard reset leaves kT/C on pd, once for each sample because delta-reset sampling resets
* between them. Each of the two ramps starts from its own kT/C on the ramp node.
let reset_variance = 2*kt/$cpd_value*$gain_value^2
let ramp_reset_variance = 2*kt/$cramp_value
set reset_value = "$&reset_variance"
set ramp_reset_value = "$&ramp_reset_variance"

* SOURCE FOLLOWER, SELECT AND COLUMN LOAD
* The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so the select switch's own
* contribution is replaced by the thermal noise of its on-resistance, shaped like the
* follower's response. Both samples are weighted by 2(1 - cos(2 pi f dt)).
noise v(col) iflash dec 20 1 10G 1
setplot previous
let psd_total = onoise_spectrum^2
let psd_reset = onoise.m.xpixel.xm1.msky130_fd_pr__pfet_g5v0d10v5^2
let psd_select = onoise.m.xpixel.xm3.msky130_fd_pr__nfet_g5v0d10v5^2
let shape = ac1.gain^2/$gain_value^2
let psd_ron = 4*kt*$ron_value*shape
let psd_column = psd_total - psd_reset - psd_select + psd_ron
let weight = 2*(1 - cos(2*pi*frequency*dt_cds))
let cumulative = integ(psd_column*weight)
let column_variance = cumulative[length(cumulative) - 1]
let select_check = mean(psd_select)
set column_value = "$&column_variance"
set select_value = "$&select_check"

* RAMP CURRENT
* current noise integrated on the ramp node up to the end of each ramp
noise v(rampcurrent) vhold dec 20 1 1G
setplot previous
let psd = onoise_spectrum^2
let c_ramp = $cramp_value
let window_reset = (sin(pi*frequency*t_reset_ramp)/(pi*frequency))^2
let window_signal = (sin(pi*frequency*t_signal_ramp)/(pi*frequency))^2
let cumulative = integ(psd*(window_reset + window_signal))
let ramp_current_variance = cumulative[length(cumulative) - 1]/c_ramp^2
set ramp_current_value = "$&ramp_current_variance"

* COMPARATOR
* Input-referred noise of one half, twice for the two halves, weighted for both samples and
* integrated up to 1/(2 t) for the integration window t. The worst of three points of the
* crossing range is kept: 0.1 V, where every reset sample is taken, mid-scale, and 0.7 V,
* above the brightest signal crossing.
let comparator_band = 1 / (2 * comparator_window)
set band_value = "$&comparator_band"
set comparator_value = "0"
set comparator_failed = "0"
foreach level 0.1 0.35 0.7
  alter vcm dc = $level
  alter vcmn dc = $level
  dc vfb 0 1.05 10m
  let offset = v(xcomparator.x) - v(xcomparator.y)
  let metastable = -1
  meas dc metastable find v(xcomparator.y) when offset=0
  if metastable < 0
    set comparator_failed = "1"
  else
    alter vfb dc = $&metastable
    noise v(xcomparator.x) vcm dec 20 1 $band_value
    setplot previous
    let psd = inoise_spectrum^2
    let weight = 2*(1 - cos(2*pi*frequency*dt_cds))
    let cumulative = integ(psd*weight)
    let variance = 2*cumulative[length(cumulative) - 1]/coupling_gain^2
    if variance > $comparator_value
      set comparator_value = "$&variance"
    end
  end
end

* SUM OF THE PARTS
let pixel_reset_mv = sqrt($reset_value)*1000
let column_mv = sqrt($column_value)*1000
let comparator_mv = sqrt($comparator_value)*1000
let ramp_reset_mv = sqrt($ramp_reset_value)*1000
let ramp_current_mv = sqrt($ramp_current_value)*1000
let input_noise_mv = sqrt(pixel_reset_mv^2 + column_mv^2 + comparator_mv^2 + ramp_reset_mv^2 + ramp_current_mv^2)
let select_psd = $select_value

echo "input_noise_mv is an estimate from .noise, not from a periodic noise analysis"
if select_psd >= 0 and $comparator_failed = 0 and $cpd_value > 0 and $cramp_value > 0
  echo "pixel_reset_mv = $&pixel_reset_mv"
  echo "column_mv = $&column_mv"
  echo "comparator_mv = $&comparator_mv"
  echo "ramp_reset_mv = $&ramp_reset_mv"
  echo "ramp_current_mv = $&ramp_current_mv"
  echo "input_noise_mv = $&input_noise_mv"
else
  echo "noise estimate failed: a negative select noise or no comparator bias point"
  echo "input_noise_mv = 999"
end
.endc
.end
