* servo: stage 2's common-mode servo, its loop margin and its settling after enable
.param incm=0.9 freeze=1e-18

vdd vdd 0 {vdd}
* pd is low in the ac runs and falls 1 us into the transient
vpdsrc pdsrc 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd pdsrc pd 1k
xbias vdd 0 pd ib1 ib2 ibd ithr vcm vdump jamrel_bias

* Mixer frozen: ph0 held on, the other phases off
vph0 ph0s 0 {vdd}
vph1 ph1s 0 0
vph2 ph2s 0 0
vph3 ph3s 0 0
rph0 ph0s ph0 1k
rph1 ph1s ph1 1k
rph2 ph2s ph2 1k
rph3 ph3s ph3 1k

* input at rest through 5 kOhm per side
vsrc src 0 {incm}
rsrcp src in1p 5k
rsrcn src in1n 5k

vprobe vcm2 vcm dc 0 ac 1
* the filters' servo in its fast setting, as in the hold; no flush
vgear gear 0 0
vflush flush 0 0
xfilter vdd 0 pd in1p in1n o2p o2n ph0 ph1 ph2 ph3 flush gear ib1 ib2 vcm vcm2 jamrel_filter

* Servo break
* A capacitor on stage 2's servo output holds it still in AC and leaves the operating point
* alone. It is negligible in the first ac run and 1 F in the second, which sees the fast loop
* alone. It reaches the net by its hierarchical name, so a drawn filter must label gate_bias.
cfreeze xfilter.xstage2.gate_bias 0 {freeze}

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

.control
set num_threads=1
save v(vcm2) v(xfilter.xstage2.sense)

* Whole loop, then the fast loop with the servo output held
* Both loops compare sense with vcm2, so each loop gain is H/(1 - H) with H = sense/vcm2.
* With the servo's output held, the loop is the fast one alone, Tf. The servo adds Ts = T - Tf
* and its own loop, broken at its output with the fast loop closed, is Ts/(1 + Tf).
op
ac dec 40 1k 100meg
let h = v(xfilter.xstage2.sense)/v(vcm2)
let total = h/(1 - h)
alterparam freeze=1
reset
ac dec 40 1k 100meg
let h = v(xfilter.xstage2.sense)/v(vcm2)
let fast = h/(1 - h)
let total = ac1.total
let servo_loop = (total - fast)/(1 + fast)
let servo_db = db(servo_loop)
let servo_deg = 180/pi*cph(servo_loop)
let fast_db = db(fast)
let fast_deg = 180/pi*cph(fast)
let servo_dc_gain_db = servo_db[0]
let fast_dc_gain_db = fast_db[0]
echo "servo_dc_gain_db = $&servo_dc_gain_db"
echo "fast_alone_dc_gain_db = $&fast_dc_gain_db"
let servo_ugf = -1
meas ac servo_ugf when servo_db=0 fall=1
if servo_ugf > 0
  meas ac servo_phase find servo_deg at=$&servo_ugf
  let servo_unity_gain_khz = servo_ugf/1e3
  let servo_phase_margin_deg = 180 + servo_phase
  while servo_phase_margin_deg > 180
    let servo_phase_margin_deg = servo_phase_margin_deg - 360
  end
  while servo_phase_margin_deg <= -180
    let servo_phase_margin_deg = servo_phase_margin_deg + 360
  end
  echo "servo_unity_gain_khz = $&servo_unity_gain_khz"
  echo "servo_phase_margin_deg = $&servo_phase_margin_deg"
end
let fast_ugf = -1
meas ac fast_ugf when fast_db=0 fall=1
if fast_ugf > 0
  meas ac fast_phase find fast_deg at=$&fast_ugf
  let fast_alone_phase_margin_deg = 180 + fast_phase
  echo "fast_alone_phase_margin_deg = $&fast_alone_phase_margin_deg"
end

* Settling after the enable edge at 1 us
* Each stage's output common mode must stay within 20 mV of its final value from 9 us after
* the edge, the end of the hold. 20 mV is 13% of the 150 mV common-mode budget.
alterparam freeze=1e-18
reset
save v(xfilter.xstage1.sense) v(xfilter.xstage2.sense)
tran 20n 15u
meas tran final1 avg v(xfilter.xstage1.sense) from=14u to=15u
meas tran final2 avg v(xfilter.xstage2.sense) from=14u to=15u
let dev1 = abs(v(xfilter.xstage1.sense) - final1)
let dev2 = abs(v(xfilter.xstage2.sense) - final2)
let t1 = 1u
let t2 = 1u
meas tran t1 when dev1=0.02 cross=last
meas tran t2 when dev2=0.02 cross=last
let stage1_settle_us = (t1 - 1u)*1e6
let stage2_settle_us = (t2 - 1u)*1e6
echo "stage1_settle_us = $&stage1_settle_us"
echo "stage2_settle_us = $&stage2_settle_us"
.endc
.end
