* jamrel_servo: common-mode servo on the input devices' gate bias

.subckt jamrel_servo vdd vss pd gear sense vcm pbias replica_gate gate_bias

* The output current returns to replica_gate through 60 kOhm, so gate_bias sits at most
* 30 mV either side of the replica. That covers the replica, sink and load mismatch at
* 3 sigma. The servo's own loop gain is 2 to 4 at DC, Gm times the return times the
* stage's common-mode gain near 19.

* Tail
* two fixed-load fingers on pbias: 0.5 uA, on only while the loads are
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2

* Input pair
* lvt 2/2 near weak inversion: Gm near 3 uS, and room for the tail with vcm near 0.53 V at ss_cold
xsense mirror sense tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref gate_bias vcm tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Mirror
* 0.5/4: long for matching at 0.25 uA
xmirror_in mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmirror_out gate_bias mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Output capacitor
* 1 pF keeps the servo small near the fast loop's unity gain, 4 to 6 MHz, and so its margin
xhold gate_bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Return to the replica
* 60 kOhm: on the extracted filter 90 kOhm left 27 degrees of servo margin at ff_hot
xreturn replica_gate gate_bias vss sky130_fd_pr__res_high_po w=0.35 l=60

* Power-down clamps
* The tail node goes to vss, not vdd, so the pair stays off while sense and vcm are low.
xclamp_tail tail pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_mirror mirror pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_out gate_bias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends jamrel_servo
