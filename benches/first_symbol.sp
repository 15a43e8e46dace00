* first_symbol: the detector's gates and stage 2's common mode through the first integration
.param incm=0.9

vdd vdd 0 {vdd}

* Enable, gear, flush and dump as ctrl drives them: pd falls 1 us into the run, gear rises
* 7.8 us after that, the first flush comes with the first counted bit edge 10.58 us after it
* and dump first falls 12.58 us after it
vpdsrc pdsrc 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd pdsrc pd 1k
vgearsrc gearsrc 0 dc 0 pwl(0 0 8.8u 0 8.802u {vdd})
rgear gearsrc gear 1k
vflushsrc flushsrc 0 dc 0 pwl(0 0 11.58u 0 11.582u {vdd} 11.78u {vdd} 11.782u 0)
rflush flushsrc flush 1k
vdumpsrc dumpsrc 0 dc {vdd} pwl(0 {vdd} 13.58u {vdd} 13.582u 0)
rdump dumpsrc dump 1k
xbias vdd 0 pd ib1 ib2 ibd ithr vcm vdump jamrel_bias

* Mixer held with ph0 and ph2 on, which ties each stage's outputs together as the running
* mixer does at DC
vph0 ph0s 0 {vdd}
vph1 ph1s 0 0
vph2 ph2s 0 {vdd}
vph3 ph3s 0 0
rph0 ph0s ph0 1k
rph1 ph1s ph1 1k
rph2 ph2s ph2 1k
rph3 ph3s ph3 1k

* input at rest through 5 kOhm per side
vsrc src 0 {incm}
rsrcp src in1p 5k
rsrcn src in1n 5k

xfilter vdd 0 pd in1p in1n o2p o2n ph0 ph1 ph2 ph3 flush gear ib1 ib2 vcm vcm jamrel_filter
xdetector vdd 0 pd o2p o2n ibd ithr vdump dump vint jamrel_detector

* wire loads between blocks, as in the top netlist
cph0 ph0 0 13f
cph1 ph1 0 13f
cph2 ph2 0 13f
cph3 ph3 0 13f
cs2p o2p 0 4f
cs2n o2n 0 4f
cvcm vcm 0 20f
cgear gear 0 40f
cflush flush 0 40f
cdump dump 0 10f
cvint vint 0 5f

.control
set num_threads=1
save v(xfilter.xstage2.sense) v(xdetector.gate_low_p) v(xdetector.gate_low_n) v(xdetector.level1)
+ v(xdetector.gate_up_p) v(xdetector.gate_up_n) v(ibd) v(xdetector.tail)
tran 20n 21u

* From 0.5 us after dump falls to the first decision, 20 us after the enable edge
let sense2 = v(xfilter.xstage2.sense)
let lower = (v(xdetector.gate_low_p) + v(xdetector.gate_low_n))/2 - v(xdetector.level1)
let upper = (v(xdetector.gate_up_p) + v(xdetector.gate_up_n))/2 - v(ibd)
meas tran released find sense2 at=13.6u
meas tran sense_high max sense2 from=13.6u to=21u
meas tran sense_low min sense2 from=13.6u to=21u
meas tran lower_high max lower from=14.08u to=21u
meas tran lower_low min lower from=14.08u to=21u
meas tran upper_high max upper from=14.08u to=21u
meas tran upper_low min upper from=14.08u to=21u
meas tran tail_min min v(xdetector.tail) from=14.08u to=21u

* The gates float while dump is low, so stage 2's common mode moves them one for one.
let drift = 1000*max(abs(sense_high - released), abs(sense_low - released))
let gate_offset = 1000*max(max(abs(lower_high), abs(lower_low)), max(abs(upper_high), abs(upper_low)))
let tail = 1000*tail_min
echo "stage2_drift_mv = $&drift"
echo "gate_offset_mv = $&gate_offset"
echo "tail_min_mv = $&tail"
.endc
.end
