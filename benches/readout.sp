* code readout at read_time

.control
let half = supply_voltage / 2

* Preset every level below ground, so an output that can't be read is caught.
let row_bit3 = -1
let row_bit2 = -1
let row_bit1 = -1
let row_bit0 = -1
let col_bit3 = -1
let col_bit2 = -1
let col_bit1 = -1
let col_bit0 = -1
let valid_level = -1
meas tran row_bit3 find v(row_code3) at=$&read_time
meas tran row_bit2 find v(row_code2) at=$&read_time
meas tran row_bit1 find v(row_code1) at=$&read_time
meas tran row_bit0 find v(row_code0) at=$&read_time
meas tran col_bit3 find v(col_code3) at=$&read_time
meas tran col_bit2 find v(col_code2) at=$&read_time
meas tran col_bit1 find v(col_code1) at=$&read_time
meas tran col_bit0 find v(col_code0) at=$&read_time
meas tran valid_level find v(valid) at=$&read_time
let unread = (row_bit3 lt -0.5) + (row_bit2 lt -0.5) + (row_bit1 lt -0.5) + (row_bit0 lt -0.5)
let unread = unread + (col_bit3 lt -0.5) + (col_bit2 lt -0.5) + (col_bit1 lt -0.5) + (col_bit0 lt -0.5)
let unread = unread + (valid_level lt -0.5)
let row_code = 8 * (row_bit3 gt half) + 4 * (row_bit2 gt half) + 2 * (row_bit1 gt half) + (row_bit0 gt half)
let col_code = 8 * (col_bit3 gt half) + 4 * (col_bit2 gt half) + 2 * (col_bit1 gt half) + (col_bit0 gt half)
let valid_read = valid_level gt half

* Charge a missing valid with the widest code error, so a dark frame never passes.
let code_error = abs(row_code - row_expected) + abs(col_code - col_expected) + 28 * (1 - valid_read)
if unread gt 0
  echo "readout: the logic outputs could not be read"
else
  echo "row_code = $&row_code"
  echo "col_code = $&col_code"
  echo "valid = $&valid_read"
  echo "code_error = $&code_error"
end
.endc
