* cm_step: stage-2 output common mode after a 5 mV step on its reference, in each servo gear
.param gear=0

vdd vdd 0 {vdd}
vpd pdsrc 0 0
rpd pdsrc pd 1k
xbias vdd 0 pd ib1 ib2 ibd ithr vcm vdump jamrel_bias

* ph0 and ph2 held on together, which ties outp to outn through the mixer as it runs at DC
vph0 ph0s 0 {vdd}
vph1 ph1s 0 0
vph2 ph2s 0 {vdd}
vph3 ph3s 0 0
rph0 ph0s ph0 1k
rph1 ph1s ph1 1k
rph2 ph2s ph2 1k
rph3 ph3s ph3 1k

* input at rest through 5 kOhm per side
vsrc src 0 0.9
rsrcp src inp 5k
rsrcn src inn 5k

* Reference step
* A bench source in series with the bias cell's vcm lifts stage 2's reference by 5 mV with a
* 20 ns edge, through 10 kOhm. Stage 1 keeps the bias cell's vcm.
vstep vcm2src vcm pwl(0 0 2u 0 2.02u 5m)
rstep vcm2src vcm2 10k

* servo gear from the bench, no flush
vgear gearsrc 0 {gear*vdd}
rgear gearsrc gear 1k
vflush flushsrc 0 0
rflush flushsrc flush 1k

xfilter vdd 0 pd inp inn outp outn ph0 ph1 ph2 ph3 flush gear ib1 ib2 vcm vcm2 jamrel_filter

* the detector as stage 2's load, dump held on
vdumpsrc dumpsrc 0 {vdd}
rdumpsrc dumpsrc dump 1k
xdetector vdd 0 pd outp outn ibd ithr vdump dump vint jamrel_detector

* wire loads between blocks, as in the top netlist
cph0 ph0 0 13f
cph1 ph1 0 13f
cph2 ph2 0 13f
cph3 ph3 0 13f
cs2p outp 0 4f
cs2n outn 0 4f
cvcm vcm 0 20f
cvcm2 vcm2 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)

* The netlist's reltol of 1e-4 is 55 uV on this node, about 1% of the step.
foreach gear 0 1
  alterparam gear=$gear
  reset
  tran 5n 16u 0 20n
  let cm = (v(outp) + v(outn))/2
  wrdata cm_step_{$gear}.dat cm
  destroy all
end
.endc
.end
