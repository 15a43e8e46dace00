* jamrel_servo: integrating common-mode servo on the input devices' gate bias, with two gears

.subckt jamrel_servo vdd vss pd gear sense vcm pbias ibias gate_bias

* Unit bias
* 200 kOhm keeps the units' 1 pF of gate off pbias, which would slow the loads after enable.
xunit_filter pbias unit_gate vss sky130_fd_pr__res_high_po w=0.35 l=200
* Every current below is a 0.55/20 unit, about 50 nA at tt. The kit's pfet_01v8 stops at
* L = 20 um.

* Tails
* 2 units a side
xtail_sense_a tail_sense unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xtail_sense_b tail_sense unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xtail_ref_a tail_ref unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xtail_ref_b tail_ref unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* Gear
* gear low shorts the two tails. gear high leaves 1.4 MOhm between them, which cuts the pair's
* transconductance by about three. No current changes, so integ sees no step.
xgear tail_sense gear tail_ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdegen tail_sense tail_ref vss sky130_fd_pr__res_high_po w=0.35 l=1400

* Input pair
* lvt 4/4 in weak inversion: low offset, and room for the tails with vcm at 0.55 V
xsense sense_drain sense tail_sense vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref mirror vcm tail_ref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Loads
* The sense side only balances the pair, so the whole loop passes through mirror.
* 3/2 fingers: small enough to keep the mirror pole near 5 MHz, large enough for the offset
xsense_load sense_drain sense_drain vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2
xmirror_a mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmirror_b mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Output
* Two fingers sink the reference side's two units and two source units return them, so integ
* carries no current at balance.
xout_a integ mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xout_b integ mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsource_a integ unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsource_b integ unit_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* Integrator
* The capacitor returns to gate_bias, so integ starts level with the input replica after
* enable and the trim fingers start at the replica's density.
* 420 kOhm with 2 pF: a zero near 190 kHz for phase margin in the fast gear
xzero integ hold vss sky130_fd_pr__res_high_po w=0.35 l=420
xhold hold gate_bias sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4

* Trim fingers
* 2 fingers of the input replica, cascoded like it: 1 uA at balance
xtrim_cascode gate_bias ibias trim_mid vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=2 mult=2
xtrim trim_mid integ trim_source vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=2 mult=2
xtrim_res trim_source vss vss sky130_fd_pr__res_high_po w=0.69 l=52

* Power-down clamps
* 0.42/0.25: minimum width, low leakage and junction load
xclamp_tail tail_sense pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_mirror mirror pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_sense sense_drain pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_integ integ pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends jamrel_servo
