* filter: jamrel_filter alone, three tones at its input and the 5.000 MHz output with no input
.param incm=0.9 amplitude=1m clock_tone=1

vdd vdd 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
rpd pdsrc pd 1k

* Bias from bench sources
* Each current has a mirror's output resistance beside it. vcm and the block currents are the
* bias cell's values at tt; the rejection bench runs the filter from the bias cell itself.
iib1 vdd ib1 2u
rib1 vdd ib1 20meg
iib2 vdd ib2 2u
rib2 vdd ib2 20meg
vvcm vcmsrc 0 0.552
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

* The carrier, the tone 2 MHz above and one at twice the clock, 1 mV each per side, through
* 5 kOhm per side. Each output bin holds only its own tone, because the mixer moves a tone by
* whole multiples of 5 MHz.
bsrcp srcp 0 v = {incm} + {amplitude}*(sin(2*pi*5.02e6*time + 0.65) + sin(2*pi*7.0e6*time) + sin(2*pi*10.0e6*time + 1.1))
bsrcn srcn 0 v = {incm} - {amplitude}*(sin(2*pi*5.02e6*time + 0.65) + sin(2*pi*7.0e6*time) + sin(2*pi*10.0e6*time + 1.1))
rsrcp srcp inp 5k
rsrcn srcn inn 5k

* 1 where the run also reads the clock's own tone with no input
vclock_tone clock_tone_flag 0 {clock_tone}

* the filters' servo in its slow setting, as after the hold; no flush
vgear gear 0 {vdd}
vflush flush 0 0
xfilter vdd 0 pd inp inn outp outn ph0 ph1 ph2 ph3 flush gear ib1 ib2 vcm vcm jamrel_filter

* Detector's input as the load
* The drawn block's configuration voids any row whose bench uses a cell with no layout, so the
* detector's input network is written out here in kit devices: 400 kOhm per side to a
* bypassed midpoint, and
* 0.5 pF couplers into the squarer's gates (one 2/0.25 lower-pair device and two 3/1 quad
* devices a side), held near their levels through 1 MOhm as while dump is high, where the
* detector loads stage 2 most.
xloadp outp loadmid 0 sky130_fd_pr__res_high_po w=0.35 l=400
xloadn outn loadmid 0 sky130_fd_pr__res_high_po w=0.35 l=400
xbypass loadmid 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vlevel_low level_low 0 0.75
vlevel_up level_up 0 0.93
vtail tail 0 0.4
vquad quad 0 0.6
xcouple_low_p gate_low_p outp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcouple_low_n gate_low_n outn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcouple_up_p gate_up_p outp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcouple_up_n gate_up_n outn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrestore_low_p gate_low_p level_low 0 sky130_fd_pr__res_high_po w=0.35 l=1000
xrestore_low_n gate_low_n level_low 0 sky130_fd_pr__res_high_po w=0.35 l=1000
xrestore_up_p gate_up_p level_up 0 sky130_fd_pr__res_high_po w=0.35 l=1000
xrestore_up_n gate_up_n level_up 0 sky130_fd_pr__res_high_po w=0.35 l=1000
xlow_p tail gate_low_p tail 0 sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlow_n tail gate_low_n tail 0 sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup_pp quad gate_up_p quad 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xup_np quad gate_up_p quad 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xup_pn quad gate_up_n quad 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xup_nn quad gate_up_n quad 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(clock_tone_flag)
* reltol 1e-3 and steps of up to 5 ns, as in the rejection bench, and device bypass. Against
* the netlist's options the tones' figures at tt moved by 0.07 dB (gain), 0.05 dB (7 MHz) and
* 0.4 dB (10 MHz) in about half the CPU.
option reltol=1e-3 bypass=1

* three tones
tran 1n 60.5u 9u 5n
set idle_run = 0
if v(clock_tone_flag)[0] > 0.5
  set idle_run = 1
end
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
wrdata filter_tones.dat out
destroy all

* no input: what reaches the output at exactly the clock's 5 MHz
* The rows over mismatch read the tones alone and skip this run. reset brings back the
* netlist's options, so they are set again.
if $idle_run > 0
  alterparam amplitude=0
  reset
  option reltol=1e-3 bypass=1
  tran 1n 20.5u 9u 5n
  linearize v(outp) v(outn)
  let out = v(outp) - v(outn)
  wrdata filter_idle.dat out
end
.endc
.end
