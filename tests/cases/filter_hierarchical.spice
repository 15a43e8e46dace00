* a two-stage filter in the schematic's hierarchy, reduced to the nets the benches read
.subckt jamrel_filter vdd vss pd inp inn outp outn ph0 ph1 ph2 ph3 flush gear ib1 ib2 vcm1 vcm2
xstage1 vdd vss pd inp inn s1p s1n ph0 ph1 ph2 ph3 flush gear ib1 vcm1 jamrel_stage
xstage2 vdd vss pd s1p s1n outp outn ph0 ph1 ph2 ph3 flush gear ib2 vcm2 jamrel_stage
.ends jamrel_filter

.subckt jamrel_stage vdd vss pd inp inn outp outn ph0 ph1 ph2 ph3 flush gear ibias vcm
xinput_p drain_p inp source_p vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 m=10 mult=10
xinput_n drain_n inn source_n vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 m=10 mult=10
xcascode_p outn ibias drain_p vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.35
+ m=10 mult=10
xcascode_n outp ibias drain_n vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.35 m=10 mult=10
xerror_ref cmfb vcm tail_ref vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1
xerror_load_ref cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=2 mult=2
xcmfb_p outp cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=5 mult=5
xcmfb_n outn cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=5 mult=5
xclamp_cmfb cmfb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
xclamp_outp outp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
xclamp_outn outn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
xsense_p outp sense vss sky130_fd_pr__res_high_po w=0.35 l=360
xsense_n outn sense vss sky130_fd_pr__res_high_po w=0.35 l=360
xservo vdd vss pd gear sense vcm pbias replica_gate gate_bias jamrel_servo
xmixer vdd vss pd outp outn ph0 ph1 ph2 ph3 flush jamrel_mixer
.ends jamrel_stage

.subckt jamrel_servo vdd vss pd gear sense vcm pbias replica_gate gate_bias
xsense mirror sense tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xmirror_in mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4
xmirror_out gate_bias mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4
xclamp_mirror mirror pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
.ends jamrel_servo

.subckt jamrel_mixer vdd vss pd outp outn ph0 ph1 ph2 ph3 flush
xswitch_0p outp ph0 a0 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xswitch_0n outn ph0 b0 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xswitch_2p outn ph2 a0 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xswitch_2n outp ph2 b0 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcap_0 a0 b0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xflush_0 a0 flush b0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends jamrel_mixer
