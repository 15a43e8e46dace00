* rejection: 2 mV at 5.02 MHz and 2 mV at 7.00 MHz together, read at the second filter output
.param incm=0.9 amplitude=1m

vdd vdd 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
rpd pdsrc pd 1k
vclk clksrc 0 pulse(0 {vdd} 25n 1n 1n 49n 100n)
rclk clksrc clk 1k

* both tones on each side, 1 mV each per side, through 5 kOhm per side
bsrcp srcp 0 v = {incm} + {amplitude}*(sin(2*pi*5.02e6*time + 0.65) + sin(2*pi*7.0e6*time))
bsrcn srcn 0 v = {incm} - {amplitude}*(sin(2*pi*5.02e6*time + 0.65) + sin(2*pi*7.0e6*time))
rsrcp srcp inp 5k
rsrcn srcn inn 5k

xbias vdd 0 pd ib1 ib2 ibd ithr vcm vdump jamrel_bias
xclkgen vdd 0 pd clk ph0 ph1 ph2 ph3 clk_logic rst_logic jamrel_clkgen
* the filters' servo in its slow setting, as after the hold; no flush
vgear gear 0 {vdd}
vflush flush 0 0
xfilter vdd 0 pd inp inn s2p s2n ph0 ph1 ph2 ph3 flush gear ib1 ib2 vcm vcm jamrel_filter
xdetector vdd 0 pd s2p s2n ibd ithr vdump dump vint jamrel_detector

* the rest of the chain as loads: dump held on, where the detector loads stage 2 most
vdump_ctrl dumpsrc 0 {vdd}
rdump_ctrl dumpsrc dump 1k
cclk_logic clk_logic 0 25f
crst_logic rst_logic 0 25f
cvint vint 0 30f

* wire loads as in the top netlist
cph0 ph0 0 13f
cph1 ph1 0 13f
cph2 ph2 0 13f
cph3 ph3 0 13f
cs2p s2p 0 4f
cs2n s2n 0 4f
cvcm vcm 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xfilter.s1p) v(xfilter.s1n) v(s2p) v(s2n)
* reltol 1e-3 and steps of up to 5 ns: within 0.1 dB of reltol 1e-4 with 1 ns steps, in a third of the time.
* Device bypass then gave 38.989 against 39.014 dB at tt in a seventh less CPU.
option reltol=1e-3 chgtol=1e-15 bypass=1
tran 1n 60.5u 9u 5n
linearize v(xfilter.s1p) v(xfilter.s1n) v(s2p) v(s2n)
let out1 = v(xfilter.s1p) - v(xfilter.s1n)
let out2 = v(s2p) - v(s2n)
wrdata rejection.dat out1 out2
.endc
.end
