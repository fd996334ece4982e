naha-column pixel readout: dark level, follower gain, full scale and floor
.option num_threads=1
* keep gmin far below the photodiode's own leakage
.option gmin=1e-15

.param iflash=3.72n ioverload=6n

* SUPPLIES
vvdd vdd 0 {vdd}
vvdd18 vdd18 0 {vdd18}
vvdd33 vdd33 0 {vdd33}
vvss vss 0 0

* BIAS AND COLUMN LINE
ibias vdd33 ibias 0.5u
xbias ibias col iramp vpb vnb col vdd vdd33 vss bias
carray col vss 1p

* ramp generator as the load of iramp, held in reset
xramp iramp ramp ramp_rst vdd18 vss ramp_gen
vramprst ramp_rst 0 {vdd18}

* PIXEL AND PHOTODIODE
* The first flash is sized for about full scale at typical, the second one overexposes the pixel.
* The overload flash stops short of forward bias on pd: the kit's diode model stops the run
* (timestep too small) once its junction is forward biased by 0.1 V.
xpixel pd col row_sel row_rst_n vdd33 vss pixel3t
xdiode vss pd sky130_fd_pr__diode_pw2nd_05v5 area=42 perim=26
iflash pd vss pwl(0 0 5u 0 5.01u {iflash} 10u {iflash} 10.01u 0
+ 16u 0 16.01u {ioverload} 26u {ioverload} 26.01u 0) ac 1

* ROW DRIVER
vrowrst row_rst_n_source 0 pwl(0 0 2u 0 2.02u {vdd33})
rrowrst row_rst_n_source row_rst_n 2k
vrowsel row_sel_source 0 pwl(0 {vdd33} 4u {vdd33} 4.02u 0 11u 0 11.02u {vdd33}
+ 15u {vdd33} 15.02u 0 27u 0 27.02u {vdd33})
rrowsel row_sel_source row_sel 2k

* FLOOR LEAKAGE FIXTURE
* A second bias block with its floor output held at 1.0 V measures what the floor device draws there.
ibiastest vdd33 ibiastest 0.5u
xbiastest ibiastest vdd33 vdd18 vpbtest vnbtest floortest vdd vdd33 vss bias
vfloortest floortest 0 1.0

.save col pd row_sel row_rst_n i(vfloortest) @iflash[current]

.control
ac lin 1 1k 1k
let sf_gain = mag(v(col)/v(pd))
set sf_gain_value = "$&sf_gain"

tran 5n 35u
let failed = 0
if time[length(time) - 1] < 34.9u
  let failed = 1
end

* levels
* A failed meas keeps the value it had, so each one starts from a sentinel.
let col_dark = -1
let pd_dark = -1
let col_flash = -1
let pd_flash = -1
let col_floor = -1
let floor_leak = -1
let charge = -1
meas tran col_dark avg v(col) from=3.6u to=3.9u
meas tran pd_dark avg v(pd) from=3.6u to=3.9u
meas tran col_flash avg v(col) from=14.6u to=14.9u
meas tran pd_flash avg v(pd) from=14.6u to=14.9u
meas tran col_floor avg v(col) from=34.6u to=34.9u
meas tran floor_leak avg i(vfloortest) from=3u to=34u
meas tran charge integ @iflash[current] from=4u to=11u
if col_dark < 0
  let failed = 1
end
if col_flash < 0
  let failed = 1
end
if col_floor < 0
  let failed = 1
end
if charge <= 0
  let failed = 1
end
if floor_leak < -1u
  let failed = 1
end
if pd_dark <= pd_flash
  let failed = 1
  let pd_flash = pd_dark - 1
end

* derived figures
* Full scale is 512 mV below the dark level. The flash gives the follower's gain over that
* range and the photodiode's capacitance, hence the charge that full scale takes.
let col_fs_v = col_dark - 0.512
let flash_swing_mv = (col_dark - col_flash)*1000
let sf_gain_fs = (col_dark - col_flash)/(pd_dark - pd_flash)
let pd_cap_ff = charge/(pd_dark - pd_flash)*1e15
let fs_charge_fc = 0.512/sf_gain_fs*pd_cap_ff
let floor_leak_na = floor_leak*1e9
let floor_share_pct = floor_leak/0.5u*100

if failed = 0
  echo "col_dark_v = $&col_dark"
  echo "sf_gain = $sf_gain_value"
  echo "col_fs_v = $&col_fs_v"
  echo "flash_swing_mv = $&flash_swing_mv"
  echo "sf_gain_fs = $&sf_gain_fs"
  echo "pd_cap_ff = $&pd_cap_ff"
  echo "fs_charge_fc = $&fs_charge_fc"
  echo "col_floor_v = $&col_floor"
  echo "floor_leak_na = $&floor_leak_na"
  echo "floor_share_pct = $&floor_share_pct"
else
  echo "pixel measurement failed"
  echo "col_dark_v = 0"
  echo "sf_gain = 0"
  echo "col_floor_v = 0"
end
.endc
.end
