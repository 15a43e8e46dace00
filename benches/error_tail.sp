* error_tail: headroom of the error amplifier's tails in both stages, at the operating point
.param incm=0.9

vdd vdd 0 {vdd}

* pd low, the servo in its slow gear as while decoding
vpdsrc pdsrc 0 0
rpd pdsrc pd 1k
vgearsrc gearsrc 0 {vdd}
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

* no flush
vflushsrc flushsrc 0 0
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

* Tail probes
* Each copies one error-amplifier tail's gate and drain voltages onto a bench device of the
* same size, so the model's Vdsat can be read on an extracted filter too, where the stage's
* devices are renumbered.
eprobe_gate1 probe_gate1 0 xfilter.xstage1.pbias 0 1
eprobe_gate2 probe_gate2 0 xfilter.xstage2.pbias 0 1
eprobe_1sense probe_1sense 0 xfilter.xstage1.tail_sense 0 1
eprobe_1ref probe_1ref 0 xfilter.xstage1.tail_ref 0 1
eprobe_2sense probe_2sense 0 xfilter.xstage2.tail_sense 0 1
eprobe_2ref probe_2ref 0 xfilter.xstage2.tail_ref 0 1
xprobe_1sense probe_1sense probe_gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xprobe_1ref probe_1ref probe_gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xprobe_2sense probe_2sense probe_gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xprobe_2ref probe_2ref probe_gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

.control
set num_threads=1

* Error amplifier tail margin
* Vsd less Vdsat for each tail, worst of both stages. The pair is PMOS, so this margin grows
* as vcm falls.
* The tails are read through their probe copies, because signoff maps a probed inner net only
* where the deck names it in full.
op
let margin = 10
foreach st 1 2
  foreach side sense ref
    let vsd = v(vdd) - v(probe_{$st}{$side})
    let vdsat = abs(@m.xprobe_{$st}{$side}.msky130_fd_pr__pfet_01v8[vdsat])
    let margin = min(margin, vsd - vdsat)
  end
end
let error_tail_margin_mv = 1000*margin
echo "error_tail_margin_mv = $&error_tail_margin_mv"
.endc
.end
