* trim pins from the tester's pattern generator, through 1 k
* The code is a voltage so that a DC sweep of vcode steps through the codes.
vcode code 0 {trim_code}
btrim0 trim0_source 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2))
btrim1 trim1_source 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 2) - 2 * floor((floor(v(code) + 0.5)) / 4))
btrim2 trim2_source 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 4) - 2 * floor((floor(v(code) + 0.5)) / 8))
btrim3 trim3_source 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 8) - 2 * floor((floor(v(code) + 0.5)) / 16))
btrim4 trim4_source 0 v = {vdd} * floor((floor(v(code) + 0.5)) / 16)
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k
