* filter: jamrel_filter alone, two tones at its input and the 5.000 MHz output with no input
.param incm=0.9 amplitude=1m

vdd vdd 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
rpd pdsrc pd 1k

* Bias from bench sources
* Each current has a mirror's output resistance beside it. vcm and the block currents are the
* bias cell's values at tt; the rejection bench runs the filter from the bias cell itself.
iib1 vdd ib1 1u
rib1 vdd ib1 20meg
iib2 vdd ib2 1u
rib2 vdd ib2 20meg
vvcm vcmsrc 0 0.6
rvcm vcmsrc vcm 10k

* Phases from the clock generator: 25% each, 1 ns edges through 1 kOhm, with the 2.5 ns
* non-overlap gap that the clkgen bench gives at tt
vph0 ph0s 0 pulse(0 {vdd} 2.5n 1n 1n 45.5n 200n)
vph1 ph1s 0 pulse(0 {vdd} 52.5n 1n 1n 45.5n 200n)
vph2 ph2s 0 pulse(0 {vdd} 102.5n 1n 1n 45.5n 200n)
vph3 ph3s 0 pulse(0 {vdd} 152.5n 1n 1n 45.5n 200n)
rph0 ph0s ph0 1k
rph1 ph1s ph1 1k
rph2 ph2s ph2 1k
rph3 ph3s ph3 1k

* both tones on each side, 1 mV each per side, through 5 kOhm per side
bsrcp srcp 0 v = {incm} + {amplitude}*(sin(2*pi*5.02e6*time + 0.65) + sin(2*pi*7.0e6*time))
bsrcn srcn 0 v = {incm} - {amplitude}*(sin(2*pi*5.02e6*time + 0.65) + sin(2*pi*7.0e6*time))
rsrcp srcp inp 5k
rsrcn srcn inn 5k

xfilter vdd 0 pd inp inn outp outn ph0 ph1 ph2 ph3 ib1 ib2 vcm vcm jamrel_filter

* Detector as the load
* dump held on, where its input loads stage 2 most; its bias from bench sources as above
iibd vdd ibd 1u
ribd vdd ibd 20meg
iithr vdd ithr 56n
rithr vdd ithr 20meg
vvdump vdumpsrc 0 0.85
rvdump vdumpsrc vdump 40k
vdump_ctrl dumpsrc 0 {vdd}
rdump_ctrl dumpsrc dump 1k
xdetector vdd 0 pd outp outn ibd ithr vdump dump vint jamrel_detector
cvint vint 0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
* reltol 1e-3 and steps of up to 5 ns, as in the rejection bench
option reltol=1e-3

* no input: what reaches the output at exactly the clock's 5 MHz
alterparam amplitude=0
reset
tran 1n 20.5u 9u 5n
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
wrdata filter_idle.dat out
destroy all

* two tones
alterparam amplitude=1m
reset
tran 1n 60.5u 9u 5n
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
wrdata filter_tones.dat out
.endc
.end
