* servo: both stages' output common mode settling after the enable edge, with the gear change
.param incm=0.9

vdd vdd 0 {vdd}

* Enable and gear
* pd falls 1 us into the run and gear rises 7.8 us after that, as ctrl drives them. The dc
* values hold the operating point in the fast gear with pd low.
vpdsrc pdsrc 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd pdsrc pd 1k
vgearsrc gearsrc 0 dc 0 pwl(0 0 8.8u 0 8.802u {vdd})
rgear gearsrc gear 1k
xbias vdd 0 pd ib1 ib2 ibd ithr vcm vdump jamrel_bias

* Mixer held: ph0 and ph2 on, which ties each stage's outputs together as the running mixer
* does at DC
vph0 ph0s 0 {vdd}
vph1 ph1s 0 0
vph2 ph2s 0 {vdd}
vph3 ph3s 0 0
rph0 ph0s ph0 1k
rph1 ph1s ph1 1k
rph2 ph2s ph2 1k
rph3 ph3s ph3 1k

* Flush pulses of 200 ns from 10.5 us after the enable edge, every 10 us
vflushsrc flushsrc 0 dc 0 pulse(0 {vdd} 11.5u 2n 2n 200n 10u)
rflush flushsrc flush 1k

* input at rest through 5 kOhm per side
vsrc src 0 {incm}
rsrcp src in1p 5k
rsrcn src in1n 5k

xfilter vdd 0 pd in1p in1n o2p o2n ph0 ph1 ph2 ph3 flush gear ib1 ib2 vcm vcm jamrel_filter

* the detector as stage 2's load, dump held on
vdump_ctrl dump_ctrl 0 {vdd}
xdetector vdd 0 pd o2p o2n ibd ithr vdump dump_ctrl vint jamrel_detector

* wire loads between blocks, as in the top netlist
cph0 ph0 0 13f
cph1 ph1 0 13f
cph2 ph2 0 13f
cph3 ph3 0 13f
cs2p o2p 0 4f
cs2n o2n 0 4f
cvcm vcm 0 20f
cgear gear 0 10f
cflush flush 0 10f

.control
set num_threads=1

* Settling after the enable edge at 1 us
* Each stage's output common mode must stay within 20 mV of its final value from 9 us after
* the edge. The final value is the mean of the last microsecond, 19 us after the edge.
save v(xfilter.xstage1.sense) v(xfilter.xstage2.sense)
tran 20n 21u
let sense1 = v(xfilter.xstage1.sense)
let sense2 = v(xfilter.xstage2.sense)
foreach st 1 2
  meas tran final{$st} avg sense{$st} from=20u to=21u
  meas tran before{$st} avg sense{$st} from=8.3u to=8.8u
  let deviation{$st} = abs(sense{$st} - final{$st})
  meas tran last{$st} when deviation{$st}=0.02 cross=last
  let settle = (last{$st} - 1u)*1e6
  let shift = 1000*(final{$st} - before{$st})
  echo "stage{$st}_settle_us = $&settle"
  echo "stage{$st}_gear_shift_mv = $&shift"
end
.endc
.end
