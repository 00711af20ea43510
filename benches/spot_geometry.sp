* spot geometry
* Spots 1 to 9 are 3 by 3, centred on rows 1, 3, 6 and columns 1, 4, 6.
* Spot 10 is 2 by 2 on rows 3 and 4, columns 4 and 5.

.param spot_index = {min(spot, 9) - 1}
.param spot_row = {spot == 10 ? 3.5 : (spot_index < 3 ? 1 : (spot_index < 6 ? 3 : 6))}
.param spot_column_index = {spot_index - 3 * floor(spot_index / 3)}
.param spot_col = {spot == 10 ? 4.5 : (spot_column_index < 1 ? 1 : (spot_column_index < 2 ? 4 : 6))}
.param spot_half = {spot == 10 ? 0.5 : 1}
.param row_expected = {2 * spot_row}
.param col_expected = {2 * spot_col}
