* jamrel_servo: slow common-mode servo on the input devices' gate bias

.subckt jamrel_servo vdd vss pd pdb sense vcm pbias replica_gate gate_bias

* Tail
* one fixed-load finger on pbias: 0.25 uA
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2

* Input pair
xsense mirror sense tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref gate_bias vcm tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Mirror
xmirror_in mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmirror_out gate_bias mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Output capacitor
xhold gate_bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Return to the replica
xreturn replica_gate gate_bias vss sky130_fd_pr__res_high_po w=0.35 l=90

* Power-down clamps
xclamp_tail tail pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_mirror mirror pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_out gate_bias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends jamrel_servo
