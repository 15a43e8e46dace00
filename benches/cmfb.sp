* cmfb: common-mode loop of filter stage 2 in the chain, phase margin from its vcm input
.param incm=0.9

vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ib1 ib2 ibd ithr vcm vdump jamrel_bias

* Mixer frozen for this small-signal run: ph0 held on, the other phases off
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

* Loop probe
* The error amplifier and the servo compare sense with vcm symmetrically, so with
* H = v(sense)/v(vcm2) the gain of both loops together is T = H/(1 - H). The servo's own
* loop is in the servo bench. The source adds nothing at DC. Stage 2's vcm has its own
* pin, so stage 1's loop is left alone, and the layout keeps both sense nets labelled.
vprobe vcm2 vcm dc 0 ac 1
* the filters' servo in its fast setting, as in the hold; no flush
vgear gear 0 0
vflush flush 0 0
xfilter vdd 0 pd in1p in1n o2p o2n ph0 ph1 ph2 ph3 flush gear ib1 ib2 vcm vcm2 jamrel_filter

* the detector as stage 2's load, dump held on, where it loads stage 2 most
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
save v(vcm2) v(xfilter.xstage2.sense) v(o2p) v(o2n) v(vcm)
op
let cm_error_mv = 1000*(v(xfilter.xstage2.sense) - v(vcm2))
echo "cm_error_mv = $&cm_error_mv"

ac dec 50 100 1g
let h = v(xfilter.xstage2.sense)/v(vcm2)
let loop = h/(1 - h)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

let ugf = -1
meas ac ugf when loop_db=0 fall=1
if ugf > 0
  meas ac phase_at_ugf find loop_deg at=$&ugf
  let phase_margin_deg = 180 + phase_at_ugf
  * cph can end a turn away under mismatch; fold the margin into one turn
  while phase_margin_deg > 180
    let phase_margin_deg = phase_margin_deg - 360
  end
  while phase_margin_deg <= -180
    let phase_margin_deg = phase_margin_deg + 360
  end
  let unity_gain_mhz = ugf/1e6
  let dc_loop_gain_db = loop_db[0]
  echo "unity_gain_mhz = $&unity_gain_mhz"
  echo "dc_loop_gain_db = $&dc_loop_gain_db"
  echo "phase_margin_deg = $&phase_margin_deg"
else
  * a loop whose gain never reaches 0 dB has no phase margin to print, and its row fails
  let dc_loop_gain_db = loop_db[0]
  echo "dc_loop_gain_db = $&dc_loop_gain_db"
end
.endc
.end
