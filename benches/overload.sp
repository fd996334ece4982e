naha-column: one overexposed pixel through its row and back to idle
.option num_threads=1
.include $ROOT/spice/column.spice
.include $ROOT/benches/column_harness.spice

* FLASH CURRENT AND ROW START
* 60 fC, three times full scale; more would forward-bias pd, where the diode model stops
iflash pd vss pwl(0 0 4u 0 4.01u 12n 9u 12n 9.01u 0)
vstart start_source 0 pwl(0 0 10.1u 0 10.11u 1 10.5u 1 10.51u 0)

* STOP TIME
* row_sel falls at about 159.2 us and the run stops 19 us into the idle. The 1 ms idle takes
* hours, so make overload-idle raises stop_time for a recorded run outside CI.
.param stop_time=178u

.save xcol.inp xcol.inn col row_sel clamp_in cmp_en_in valid code0 code1 code2 code3 code4 code5 code6 code7 over

* SOLVER
* The 2 ns ceiling is the cheapest setting on which the input extremes stop moving. At the
* default 20 ns the column-side peak reads 2.7 mV low.
.option method=trap reltol=1e-4
.tran 20n {stop_time} 0 2n

.control
run
meas tran inp_max max v(xcol.inp)
meas tran inn_max max v(xcol.inn)
meas tran inp_min min v(xcol.inp)
meas tran inn_min min v(xcol.inn)
meas tran col_min min v(col) from=10.4u to=158.4u
echo "inp_max_v = $&inp_max"
echo "inn_max_v = $&inn_max"
let input_min = inp_min
if inn_min < inp_min
  let input_min = inn_min
end
echo "input_min_v = $&input_min"
echo "col_min_v = $&col_min"

* end of the row, where the controller returns to idle
meas tran row_end when v(row_sel)=1 fall=1
let row_end_us = row_end*1e6
echo "row_end_us = $&row_end_us"

* code of the overexposed row, read while valid is high
meas tran tvalid when v(valid)=0.5 rise=1
let tread = tvalid + 100e-9
let code = 0
let bit = 0
foreach name code0 code1 code2 code3 code4 code5 code6 code7
  meas tran level find v($name) at=$&tread
  if level > 0.5
    let code = code + 2^bit
  end
  let bit = bit + 1
end
meas tran overflag find v(over) at=$&tread
echo "overload_code = $&code"
echo "overload_over = $&overflag"
.endc
.end
