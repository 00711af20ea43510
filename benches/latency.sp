* latency from reset release to the last spot line

.control
let half = supply_voltage / 2
let t_reset = -1
meas tran t_reset when v(pix_rst)=$&half fall=1
let last_hit = t_reset
let unread = 0
if t_reset lt 0
  let unread = 1
end

* Preset a line that never asserts to 1 s, so it reads as a huge latency.
* A line whose peak can't be read at all leaves the figure unprinted.
foreach line 0 1 2 3 4 5 6 7
  if abs($line - spot_row) le spot_half
    let line_peak = -1
    meas tran line_peak max v(row_hit$line)
    let t_line = 1
    meas tran t_line when v(row_hit$line)=$&half rise=1 from=$&t_reset
    if line_peak lt -0.5
      let unread = unread + 1
    end
    if t_line gt last_hit
      let last_hit = t_line
    end
  end
  if abs($line - spot_col) le spot_half
    let line_peak = -1
    meas tran line_peak max v(col_hit$line)
    let t_line = 1
    meas tran t_line when v(col_hit$line)=$&half rise=1 from=$&t_reset
    if line_peak lt -0.5
      let unread = unread + 1
    end
    if t_line gt last_hit
      let last_hit = t_line
    end
  end
end
let latency_us = (last_hit - t_reset) * 1e6
if unread eq 0
  echo "latency_us = $&latency_us"
else
  echo "latency: $&unread signals could not be read"
end
.endc
