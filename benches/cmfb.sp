* cmfb: both common-mode loops of both filter stages by double injection, in each servo gear
.include header.spice
.include filter_loops.spice
.param gear=0

vdd vdd 0 {vdd}
vpd pdsrc 0 0
rpd pdsrc pd 1k
xbias vdd 0 pd ib1 ib2 ibd ithr vcm vdump jamrel_bias

* ph0 and ph2 held on together
* The cross-coupled mixer then ties outp to outn through its switches, as the running mixer
* does at DC. With one phase held, each stage would keep its full differential DC gain.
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

* servo gear from the bench, no flush
vgear gearsrc 0 {gear*vdd}
rgear gearsrc gear 1k
vflush flushsrc 0 0
rflush flushsrc flush 1k

xfilter vdd 0 pd inp inn outp outn ph0 ph1 ph2 ph3 flush gear ib1 ib2 vcm vcm
+ load0 drive0 load1 drive1 load2 drive2 load3 drive3 jamrel_filter_loops

* Break points: stage 1 fast loop, stage 1 servo, stage 2 fast loop, stage 2 servo
* At zero both sources leave their loop closed, so each run has every other loop closed.
vinj0 load0 drive0 dc 0 ac 0
iinj0 0 load0 dc 0 ac 0
vinj1 load1 drive1 dc 0 ac 0
iinj1 0 load1 dc 0 ac 0
vinj2 load2 drive2 dc 0 ac 0
iinj2 0 load2 dc 0 ac 0
vinj3 load3 drive3 dc 0 ac 0
iinj3 0 load3 dc 0 ac 0

* the detector as stage 2's load, dump held on, where it loads stage 2 most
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xfilter.s1p) v(xfilter.s1n) v(vcm)
+ v(load0) v(load1) v(load2) v(load3) vinj0#branch vinj1#branch vinj2#branch vinj3#branch

* Injection runs
* Run 1 has the voltage source at 1, run 2 the current source. The gear's source is altered in
* place, because alterparam and reset would parse the whole netlist again.
foreach gear 0 1
  let level = $gear * @vdd[dc]
  alter vgear dc = $&level
  foreach loop 0 1 2 3
    alter vinj$loop acmag=1
    ac dec 25 10 1g
    let vx_re = real(v(load$loop))
    let vx_im = imag(v(load$loop))
    let ix_re = real(i(vinj$loop))
    let ix_im = imag(i(vinj$loop))
    wrdata tian_{$gear}_{$loop}_1.dat vx_re vx_im ix_re ix_im
    alter vinj$loop acmag=0
    alter iinj$loop acmag=1
    ac dec 25 10 1g
    let vx_re = real(v(load$loop))
    let vx_im = imag(v(load$loop))
    let ix_re = real(i(vinj$loop))
    let ix_im = imag(i(vinj$loop))
    wrdata tian_{$gear}_{$loop}_2.dat vx_re vx_im ix_re ix_im
    alter iinj$loop acmag=0
  end
end

* Output common mode in the slow gear, in which the filter decodes
op
let cm_error_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
let stage1_cm_error_mv = 1000*((v(xfilter.s1p) + v(xfilter.s1n))/2 - v(vcm))
echo "cm_error_mv = $&cm_error_mv"
echo "stage1_cm_error_mv = $&stage1_cm_error_mv"
.endc
.end
