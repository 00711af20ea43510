* background lines asserted in the watch window

.control
let half = supply_voltage / 2
let background_lines = 0
let unread = 0

* Preset each peak below ground, so a line that can't be read is counted as unread.
foreach line 0 1 2 3 4 5 6 7
  if abs($line - spot_row) gt spot_half
    let line_peak = -1
    meas tran line_peak max v(row_hit$line) from=$&watch_start to=$&watch_stop
    if line_peak lt -0.5
      let unread = unread + 1
    end
    if line_peak gt half
      let background_lines = background_lines + 1
    end
  end
  if abs($line - spot_col) gt spot_half
    let line_peak = -1
    meas tran line_peak max v(col_hit$line) from=$&watch_start to=$&watch_stop
    if line_peak lt -0.5
      let unread = unread + 1
    end
    if line_peak gt half
      let background_lines = background_lines + 1
    end
  end
end
if unread eq 0
  echo "background_lines = $&background_lines"
else
  echo "background: $&unread lines could not be read"
end
.endc
