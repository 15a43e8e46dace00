* power: supply power of the whole macro while it decodes, ctrl in its cells' transistors
.include ../spice/jamrel.spice
.param carrier=5.02e6 phase=37 amplitude=1m incm=0.9

vdd vdd 0 {vdd}

* enable edge at 1 us, on a bitclk rise and 25 ns into a high clk phase, as in the chain bench
vpd pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd pdsrc pd 1k
vclk clksrc 0 pulse(0 {vdd} 975n 1n 1n 49n 100n)
rclk clksrc clk 1k
vbit bitsrc 0 pulse(0 {vdd} 1u 2n 2n 4.998u 10u)
rbit bitsrc bitclk 1k

* OOK input: bits 1011 from 11 us, 1 mV per side, through 5 kOhm per side
venv envelope 0 pwl(0 0 11u 0 11.02u 1 21u 1 21.02u 0 31u 0 31.02u 1 51u 1 51.02u 0)
bsrcp srcp 0 v = {incm} + {amplitude}*v(envelope)*sin(2*pi*{carrier}*time + {phase}*pi/180)
bsrcn srcn 0 v = {incm} - {amplitude}*v(envelope)*sin(2*pi*{carrier}*time + {phase}*pi/180)
rsrcp srcp inp 5k
rsrcn srcn inn 5k

xdut vdd 0 inp inn clk bitclk pd dout valid jamrel
cdout dout 0 5f
cvalid valid 0 5f

.control
set num_threads=1
save i(vdd) v(vdd) v(xdut.dump_logic) v(xdut.rst_logic)
* chgtol 1 fC: the default 10 fC is more than the charge on a standard-cell node, so steps
* across clk_logic's edges go unchecked and the hold counter's flops race. Trapezoidal with
* steps of up to 50 ns gave 66.02 uW at tt on the schematic filter in 11 CPU minutes, against
* 65.61 uW in 37 minutes with Gear and 10 ns steps. Device bypass then gave 74.69 against
* 74.74 uW at tt on the extracted filter.
option reltol=1e-3 method=trap chgtol=1e-15 bypass=1
tran 10n 24.3u 0 50n

* One whole symbol from the first fall of dump, which comes after the first counted bit edge,
* so the window holds a decision, a flush, a dump and an integration with the pattern at the input.
meas tran supply avg v(vdd) from=2u to=24u
let half = supply/2
meas tran dump_fall when v(xdut.dump_logic)=$&half fall=1 from=2u
meas tran rst_high max v(xdut.rst_logic) from=2u to=24u
let window_end = dump_fall + 10u
if dump_fall < 12u or window_end > 24.3u or rst_high > half
  echo "error: no whole symbol after the first fall of dump"
else
  meas tran idd avg i(vdd) from=$&dump_fall to=$&window_end
  let window_start_us = dump_fall*1e6
  echo "window_start_us = $&window_start_us"
  let power_uw = -idd*supply*1e6
  echo "power_uw = $&power_uw"
end
.endc
.end
