* stage: Rout, in-band gain, output capacitance, vcm and mixer-switch Ron of both filter stages
.param incm=0.9 amplitude=1m fin=5.02meg

vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ib1 ib2 ibd ithr vcm vdump jamrel_bias
* a second bias cell feeds the Ron copy
xbias_ron vdd 0 pd ibron ib2ron ibdron ithron vcmron vdumpron jamrel_bias

* each stage on its own supply ammeter
vsupply1 vdd vdd1 0
vsupply2 vdd vdd2 0

* phases, 25% with a 2.5 ns gap, 1 ns edges through 1 kOhm
vph0 ph0s 0 pulse(0 {vdd} 2.5n 1n 1n 45.5n 200n)
vph1 ph1s 0 pulse(0 {vdd} 52.5n 1n 1n 45.5n 200n)
vph2 ph2s 0 pulse(0 {vdd} 102.5n 1n 1n 45.5n 200n)
vph3 ph3s 0 pulse(0 {vdd} 152.5n 1n 1n 45.5n 200n)
rph0 ph0s ph0 1k
rph1 ph1s ph1 1k
rph2 ph2s ph2 1k
rph3 ph3s ph3 1k

* 2 mV peak differential through 5 kOhm per side
vsrcp srcp 0 sin({incm} {amplitude} {fin} 0 0 37)
vsrcn srcn 0 sin({incm} {-amplitude} {fin} 0 0 37)
rsrcp srcp in1p 5k
rsrcn srcn in1n 5k

* the filters' servo in its slow setting, as after the hold; no flush
vgear gear 0 {vdd}
vflush flush 0 0
xstage1 vdd1 0 pd in1p in1n o1p o1n ph0 ph1 ph2 ph3 flush gear ib1 vcm jamrel_stage
xstage2 vdd2 0 pd o1p o1n o2p o2n ph0 ph1 ph2 ph3 flush gear ib2 vcm jamrel_stage

* the detector as stage 2's load, dump held on, where it loads stage 2 most
vdump_ctrl dump_ctrl 0 {vdd}
xdetector vdd 0 pd o2p o2n ibd ithr vdump dump_ctrl vint jamrel_detector

* wire loads between blocks, as in the top netlist
cph0 ph0 0 25f
cph1 ph1 0 25f
cph2 ph2 0 25f
cph3 ph3 0 25f
cs1p o1p 0 4f
cs1n o1n 0 4f
cs2p o2p 0 4f
cs2n o2n 0 4f
cvcm vcm 0 20f

* test currents for Rout and output capacitance, zero outside the ac runs
itest1p 0 o1p dc 0 ac 0
itest1n o1n 0 dc 0 ac 0
itest2p 0 o2p dc 0 ac 0
itest2n o2n 0 dc 0 ac 0

* Ron copy of the stage
* Its outputs are held above vcm and one phase at a time is switched on. The switch current
* is the source current with the phase on less the current with every phase off. The rule
* is 150 mV above the corner's vcm, the top of the swing: 50 mV of common-mode error, about
* 30 mV of differential offset, 62 mV of half the stage-2 signal and about 10 mV that a
* -30 dB tone 2 MHz away leaves. 200 mV is the older offset case.
vronp ronp 0 dc 0.7 ac 0.5
vronn ronn 0 dc 0.7 ac 0.5 180
vronin ronin 0 {incm}
vron0 ron0 0 0
vron1 ron1 0 0
vron2 ron2 0 0
vron3 ron3 0 0
xron vdd 0 pd ronin ronin ronp ronn ron0 ron1 ron2 ron3 flush gear ibron vcm jamrel_stage

.control
set num_threads=1
save v(in1p) v(in1n) v(o1p) v(o1n) v(o2p) v(o2n) i(vsupply1) i(vsupply2) v(vcm) v(vdd)
save v(ronp) v(ronn) i(vronp) i(vronn)
save v(xron.xmixer.a0) v(xron.xmixer.b0) v(xron.xmixer.a1) v(xron.xmixer.b1)

* in-band gain from the 5.02 MHz line of a Hann-windowed record after settling
tran 1n 14u 10u 5n
linearize v(in1p) v(in1n) v(o1p) v(o1n) v(o2p) v(o2n)
let span = time[length(time)-1] - time[0]
let hann = 0.5 - 0.5*cos(2*pi*(time - time[0])/span)
let cw = hann*cos(2*pi*5.02e6*time)
let sw = hann*sin(2*pi*5.02e6*time)
let vin = v(in1p) - v(in1n)
let vout1 = v(o1p) - v(o1n)
let vout2 = v(o2p) - v(o2n)
let ain = sqrt(mean(vin*cw)^2 + mean(vin*sw)^2)
let aout1 = sqrt(mean(vout1*cw)^2 + mean(vout1*sw)^2)
let aout2 = sqrt(mean(vout2*cw)^2 + mean(vout2*sw)^2)
let input_mv = 4000*ain
let out1_mv = 4000*aout1
let out2_mv = 4000*aout2
let gain1_db = 20*log10(aout1/ain)
let gain2_db = 20*log10(aout2/aout1)
echo "input_mv = $&input_mv"
echo "out1_mv = $&out1_mv"
echo "out2_mv = $&out2_mv"
echo "gain1_db = $&gain1_db"
echo "gain2_db = $&gain2_db"

* supply current of each stage over the same record
setplot tran1
let idd1_ua = 1e6*mean(i(vsupply1))
let idd2_ua = 1e6*mean(i(vsupply2))
let vcm_mv = 1000*mean(v(vcm))
echo "idd1_ua = $&idd1_ua"
echo "idd2_ua = $&idd2_ua"
echo "vcm_mv = $&vcm_mv"

* Rout and output capacitance per side, every path off
alter @itest1p[acmag] = 1
alter @itest1n[acmag] = 1
ac lin 1 5.02meg 5.02meg
let y1 = 1/v(o1p)
let rout1_kohm = 1e-3/real(y1)
let cout1_ff = 1e15*imag(y1)/(2*pi*5.02e6)
echo "rout1_kohm = $&rout1_kohm"
echo "cout1_ff = $&cout1_ff"
alter @itest1p[acmag] = 0
alter @itest1n[acmag] = 0
alter @itest2p[acmag] = 1
alter @itest2n[acmag] = 1
ac lin 1 5.02meg 5.02meg
let y2 = 1/v(o2p)
let rout2_kohm = 1e-3/real(y2)
let cout2_ff = 1e15*imag(y2)/(2*pi*5.02e6)
echo "rout2_kohm = $&rout2_kohm"
echo "cout2_ff = $&cout2_ff"
alter @itest2p[acmag] = 0
alter @itest2n[acmag] = 0

* Ron of every mixer switch at 20 MHz, worst of the eight
* Each phase connects outp to one plate and outn to the other: ph0 a0 and b0, ph1 a1 and b1,
* ph2 b0 and a0, ph3 b1 and a1.
op
let phase_high = v(vdd)
let vcm_level = v(vcm)
set phase_high = "$&phase_high"
set vcm_level = "$&vcm_level"
set plates_p = ( a0 a1 b0 b1 )
set plates_n = ( b0 b1 a0 a1 )
foreach above 150 200
  let ron_level = $vcm_level + $above/1000
  set ron_level = "$&ron_level"
  alter vronp dc = $ron_level
  alter vronn dc = $ron_level
  ac lin 1 20meg 20meg
  let offp_re = real(i(vronp))
  let offp_im = imag(i(vronp))
  let offn_re = real(i(vronn))
  let offn_im = imag(i(vronn))
  set offp_re = "$&offp_re"
  set offp_im = "$&offp_im"
  set offn_re = "$&offn_re"
  set offn_im = "$&offn_im"
  set ron_worst = 0
  foreach path 0 1 2 3
    alter vron$path dc = $phase_high
    ac lin 1 20meg 20meg
    let ioffp = $offp_re + j($offp_im)
    let ioffn = $offn_re + j($offn_im)
    let index = $path + 1
    set index = "$&index"
    set plate_p = $plates_p[$index]
    set plate_n = $plates_n[$index]
    let ronp = real((v(ronp) - v(xron.xmixer.{$plate_p}))/(ioffp - i(vronp)))
    let ronn = real((v(ronn) - v(xron.xmixer.{$plate_n}))/(ioffn - i(vronn)))
    let worst = max($ron_worst, max(ronp, ronn))
    set ron_worst = "$&worst"
    alter vron$path dc = 0
  end
  set ron_$above = "$ron_worst"
end
let ron_kohm = $ron_150/1000
let ron_200mv_kohm = $ron_200/1000
echo "ron_kohm = $&ron_kohm"
echo "ron_200mv_kohm = $&ron_200mv_kohm"
.endc
.end
