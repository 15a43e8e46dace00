* chain: the whole macro from power-down, enable at 1 us, 1011 at 2 mV peak on 5.02 MHz from 11 us
.include ../spice/jamrel.spice
.param carrier=5.02e6 phase=37 amplitude=1m incm=0.9

vdd vdd 0 {vdd}

* enable edge at 1 us, on a bitclk rise and 25 ns into a high clk phase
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

* the node's logic that reads the outputs
cdout dout 0 5f
cvalid valid 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(dout) v(valid) v(xdut.vint) v(xdut.vdump) i(vdd)
* Gear at reltol 1e-3: trapezoidal integration at 1e-3 let the logic's latches jump state
* at a clock edge. chgtol 1 fC: the default 10 fC is more than the charge on a standard-cell
* node, so steps across clk_logic's edges went unchecked and the counter's flops raced.
option reltol=1e-3 method=gear chgtol=1e-15
tran 10n 52.5u
wrdata chain.dat v(dout) v(valid) v(xdut.vint) v(xdut.vdump) i(vdd)
.endc
.end
