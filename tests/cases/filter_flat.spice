* the same filter as Magic extracts it: one level, inner nets named by their instance path,
* some devices with drain and source the other way round
.subckt jamrel_filter vdd vss pd inp inn outp outn ph0 ph1 ph2 ph3 flush gear ib1 ib2 vcm1 vcm2
XF0 xstage1_drain_p inp xstage1_source_p vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=0.6 l=0.35 m=10 mult=10
XF1 s1n ib1 xstage1_drain_p vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.6 l=0.35 m=10 mult=10
XF2 xstage1_drain_n ib1 s1p vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.6 l=0.35 m=10 mult=10
XF3 vdd xstage1_cmfb xstage1_cmfb vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.5 m=2 mult=2
XF4 s1p xstage1_cmfb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.5 m=5 mult=5
XF5 vdd xstage1_cmfb s1n vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.5 m=5 mult=5
XF6 vss xstage1_xservo_mirror xstage1_xservo_mirror vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=4 m=1 mult=1
XF7 vss xstage1_xservo_mirror xstage1_gate_bias vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=4 m=1 mult=1
XF8 s1p ph0 xstage1_a0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5 as=0.7 ps=5 w=2.5 l=0.15 m=1 mult=1
XF9 xstage1_a0 ph2 s1n vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5 as=0.7 ps=5 w=2.5 l=0.15 m=1 mult=1
XF10 s1n ph0 xstage1_b0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5 as=0.7 ps=5 w=2.5 l=0.15 m=1 mult=1
XF11 s1p ph2 xstage1_b0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5 as=0.7 ps=5 w=2.5 l=0.15 m=1 mult=1
XF12 vss pd s1p vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.25 m=1 mult=1
XF13 vss pd s1n vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.25 m=1 mult=1
XF20 xstage2_drain_p s1p xstage2_source_p vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=0.6 l=0.35 m=10 mult=10
XF21 outn ib2 xstage2_drain_p vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.6 l=0.35 m=10 mult=10
XF22 outp ib2 xstage2_drain_n vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.6 l=0.35 m=10 mult=10
XF23 vdd xstage2_cmfb xstage2_cmfb vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.5 m=2 mult=2
XF24 outp xstage2_cmfb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.5 m=5 mult=5
XF25 outn xstage2_cmfb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.5 m=5 mult=5
XF26 xstage2_xservo_mirror xstage2_xservo_mirror vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=4 m=1 mult=1
XF27 xstage2_gate_bias xstage2_xservo_mirror vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=4 m=1 mult=1
XF28 outp ph0 xstage2_a0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5 as=0.7 ps=5 w=2.5 l=0.15 m=1 mult=1
XF29 outn ph2 xstage2_a0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5 as=0.7 ps=5 w=2.5 l=0.15 m=1 mult=1
XF30 outn ph0 xstage2_b0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5 as=0.7 ps=5 w=2.5 l=0.15 m=1 mult=1
XF31 outp ph2 xstage2_b0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5 as=0.7 ps=5 w=2.5 l=0.15 m=1 mult=1
X40 xstage1_a0 xstage1_b0 sky130_fd_pr__cap_mim_m3_1 l=14 w=14
Cw1 xstage2_cmfb vss 7e-15
Cw2 xstage1_xservo_mirror outp 1e-16
.ends jamrel_filter
