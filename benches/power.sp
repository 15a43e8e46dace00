* power: supply power of the whole macro, ctrl in its cells' transistors, in the start-up hold
.include ../spice/jamrel.spice
.param incm=0.9

vdd vdd 0 {vdd}

* enable edge at 1 us, on a bitclk rise and 25 ns into a high clk phase
vpd pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd pdsrc pd 1k
vclk clksrc 0 pulse(0 {vdd} 975n 1n 1n 49n 100n)
rclk clksrc clk 1k
vbit bitsrc 0 pulse(0 {vdd} 1u 2n 2n 4.998u 10u)
rbit bitsrc bitclk 1k

* input at rest through 5 kOhm per side
vsrc src 0 {incm}
rsrcp src inp 5k
rsrcn src inn 5k

xdut vdd 0 inp inn clk bitclk pd dout valid jamrel
cdout dout 0 5f
cvalid valid 0 5f

.control
set num_threads=1
save i(vdd) v(vdd) v(xdut.dump_logic) v(xdut.rst_logic)
* chgtol 1 fC: the default 10 fC is more than the charge on a standard-cell node, so steps
* across clk_logic's edges go unchecked and the hold counter's flops race.
option reltol=1e-3 method=gear chgtol=1e-15
tran 10n 7u

* The window opens 3 us after the enable edge, once the bias and both common-mode loops
* have settled, and closes inside the 9 us hold while ctrl's counter runs.
meas tran idd avg i(vdd) from=4u to=7u
meas tran supply avg v(vdd) from=4u to=7u
meas tran rst_high max v(xdut.rst_logic) from=4u to=7u
meas tran dump_low min v(xdut.dump_logic) from=4u to=7u

* the figure stands only while ctrl is out of reset and holding dump
if rst_high > supply/2 or dump_low < supply/2
  echo "error: ctrl was not running in the power window"
else
  let power_uw = -idd*supply*1e6
  echo "power_uw = $&power_uw"
end
.endc
.end
