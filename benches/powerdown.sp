* powerdown: supply current of the whole macro with pd high and both bench clocks running
.include ../spice/jamrel.spice

vdd vdd 0 {vdd}
vpd pdsrc 0 {vdd}
rpd pdsrc pd 1k
vclk clksrc 0 pulse(0 {vdd} 25n 1n 1n 49n 100n)
rclk clksrc clk 1k
vbit bitsrc 0 pulse(0 {vdd} 1u 2n 2n 4.998u 10u)
rbit bitsrc bitclk 1k

* input at rest through 5 kOhm per side
vsrc src 0 0.9
rsrcp src inp 5k
rsrcn src inn 5k

xdut vdd 0 inp inn clk bitclk pd dout valid jamrel
cdout dout 0 5f
cvalid valid 0 5f

.control
set num_threads=1
save i(vdd) v(dout) v(valid) v(xdut.vdd_logic)
option reltol=1e-3 method=gear
tran 10n 12u
meas tran idd avg i(vdd) from=7u to=12u
meas tran logic_rail max v(xdut.vdd_logic) from=7u to=12u
meas tran dout_max max v(dout) from=7u to=12u
let idd_na = -idd*1e9
echo "idd_na = $&idd_na"
echo "logic_rail_v = $&logic_rail"
echo "dout_max_v = $&dout_max"
.endc
.end
