* jamrel_mixer: cross-coupled four-phase mixer on two floating capacitors, with flush

.subckt jamrel_mixer vdd vss pd outp outn ph0 ph1 ph2 ph3 flush

* C0 takes outp at ph0 and outn at ph2 on plate a0, and the reverse on b0; C1 the same with
* ph1 and ph3. The carrier puts the same charge on a capacitor in both of its phases, while DC
* and every even harmonic of the clock put opposite charges on it and cancel.

* Switches
* lvt 2.5/0.15: Ron near 1.3 kOhm at ss_cold with the output 130 mV above vcm
xswitch_0p outp ph0 a0 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xswitch_0n outn ph0 b0 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xswitch_2p outn ph2 a0 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xswitch_2n outp ph2 b0 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xswitch_1p outp ph1 a1 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xswitch_1n outn ph1 b1 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xswitch_3p outn ph3 a1 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xswitch_3n outp ph3 b1 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Path capacitors
* 1.6 pF each as four 14 x 14 um units, two each way round, so both plates see the same
* bottom-plate parasitic
xcap_0a a0 b0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcap_0b b0 a0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcap_0c a0 b0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcap_0d b0 a0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcap_1a a1 b1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcap_1b b1 a1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcap_1c a1 b1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcap_1d b1 a1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* Flush
* lvt 0.42/0.15: a few kOhm across 1.6 pF empties it in well under the 200 ns pulse
xflush_0 a0 flush b0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xflush_1 a1 flush b1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Power-down clamps
* The plates go to vss, so every enable starts with empty capacitors.
* 0.42/0.25: minimum width, low leakage and junction load
xclamp_a0 a0 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_b0 b0 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_a1 a1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_b1 b1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends jamrel_mixer
