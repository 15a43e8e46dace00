* jamrel_detector: Gilbert-cell squarer, threshold, integrator and dump switch

.subckt jamrel_detector vdd vss pd inp inn ibias ithr vdump dump vint

* power-down and dump control
* 0.5/0.25 and 1/0.25: slow logic, L 0.25 cuts leakage
Xpdinv_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpdinv_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The switch also closes in power-down, so vint follows vdump to ground instead of floating.
Xnor_n1 hold_b dump vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnor_n2 hold_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnor_p1 nor_mid dump vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnor_p2 hold_b pd nor_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xholdinv_n hold hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xholdinv_p hold hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias chain
* ibias runs through Rlevel2 and Rlevel1 into the tail diode, so ibias itself is the upper
* quad's gate level and level1 the lower pair's. The drops are I*R and track the bias.
* 4/1 units in weak inversion: a low diode voltage leaves room for the levels above
Xdiode_a tail_gate tail_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdiode_b tail_gate tail_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xclamp_tail tail_gate pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.35 x 250: 250 kOhm, lower pair gate level above the diode, tail Vds over 0.1 V at ss_cold
Xrlevel1 level1 tail_gate vss sky130_fd_pr__res_high_po w=0.35 l=250
* 0.35 x 180: 180 kOhm, upper quad gate level above the lower pair's, low enough that the
* quad's vint side stays out of triode at ff_hot when a 0 takes vint 0.2 V below vdump
Xrlevel2 ibias level1 vss sky130_fd_pr__res_high_po w=0.35 l=180
* 0.5 pF bypasses: the levels stay quiet while the gates are restored
Xbypass1 level1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xbypass2 ibias vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* squarer
* 4/1 tail, one diode unit: 0.5 uA, half of ibias
Xtail tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2/0.25 lower pair: weak inversion at 0.25 uA for a tanh input range. Its offset reaches the
* output only as a product with the quad's, so small gates keep the load on stage 2 down.
Xlow_p low_p gate_low_p tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlow_n low_n gate_low_n tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 3/1 upper quad: its pair mismatch shifts the output in first order, so it gets the area, and
* weak inversion keeps the tanh range. A 1.5/2 quad of the same area cut the offset that the
* unequal drain voltages give at ff_hot, but it lost about 8% of the signal.
Xup_pp ithr gate_up_p low_p vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xup_pn vint gate_up_n low_p vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xup_np vint gate_up_p low_n vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xup_nn ithr gate_up_n low_n vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input load
* 400 kOhm per side to a bypassed midpoint: the stage-2 output sees the same resistance as a
* stage input, and no DC current is drawn from it.
Xload_p inp load_mid vss sky130_fd_pr__res_high_po w=0.35 l=400
Xload_n inn load_mid vss sky130_fd_pr__res_high_po w=0.35 l=400
* 1 pF bypass, bottom plate on vss
Xload_bypass load_mid vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* input coupling
* 16 x 16 MIM, 0.5 pF: 3% loss into the gate side
Xcouple_low_p gate_low_p inp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xcouple_low_n gate_low_n inn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xcouple_up_p gate_up_p inp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xcouple_up_n gate_up_n inn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* MIM bottom plates, 256 um2 each
Cbottom_low_p inp vss 3.1f
Cbottom_low_n inn vss 3.1f
Cbottom_up_p inp vss 3.1f
Cbottom_up_n inn vss 3.1f

* gate bias restore
* The gates take their levels only while hold is high (dump or pd) and float on the coupling
* capacitors while we integrate. Permanent bias resistors cost about 25 fF per input, which we
* spend on the upper quad instead. The 1 MOhm resistors keep the stage-2 load mild during the
* dump, and the restore's 0.3 MHz corner keeps the carrier out of the level held at release.
* 1/0.5 lvt: on at ss_cold with the 1 V upper level on its source
Xrestore_low_p gate_low_p hold restore_low_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrestore_low_n gate_low_n hold restore_low_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrestore_up_p gate_up_p hold restore_up_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrestore_up_n gate_up_n hold restore_up_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.35 x 1000: 1 MOhm, the restore settles in about 0.6 us
Xrrestore_low_p restore_low_p level1 vss sky130_fd_pr__res_high_po w=0.35 l=1000
Xrrestore_low_n restore_low_n level1 vss sky130_fd_pr__res_high_po w=0.35 l=1000
Xrrestore_up_p restore_up_p ibias vss sky130_fd_pr__res_high_po w=0.35 l=1000
Xrrestore_up_n restore_up_n ibias vss sky130_fd_pr__res_high_po w=0.35 l=1000

* difference and threshold
* ithr enters the diode node, so the mirror returns I+ less ithr and vint gets I+ - I- - ithr.
* 20/3: weak inversion, because this kit's pfet needs about 1 V of Vsg at 0.2 uA even at W/L 10
* and the diode node must stay above 0.5 V at ss_cold. 60 um2 keeps the mirror error near 3%.
* The diode node starts at vdd after power-down and only I+ - ithr pulls it down, so larger gates
* left it unsettled well past the 9 us hold.
Xmirror_in ithr ithr vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xmirror_out vint ithr vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xclamp_diode ithr pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58

* integrator and dump
* 38 x 38 MIM, 2.9 pF: 0.5 uA for 7.5 us is 1.3 V full scale. The margins and the mismatch
* offset both scale with 1/C, so a smaller capacitor lifts the worst seed above the fixed 50 mV
* while the quad keeps its load on stage 2.
Xintegrator vint vdump sky130_fd_pr__cap_mim_m3_1 w=38 l=38
* bottom plate on vdump, 1444 um2
Cbottom_int vdump vss 17f
* The pfet's 1 V threshold leaves it off near vdump (about 0.9 V at ss_cold), and a standard nfet
* with 0.8 V of body bias is nearly off too, so the switch is an lvt nfet with a pfet beside it.
* 4/0.5 lvt: about 1 mV across the switch at release, long L for low leakage
Xdump_n vint hold vdump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2/0.25: helps only when vint is far above vdump
Xdump_p vint hold_b vdump vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
Cwire_vint vint vss 5f
Cwire_diode ithr vss 2f

.ends jamrel_detector
