* jamrel_stage: N-path filter stage, pseudo-differential gm stage into a four-path mixer

.subckt jamrel_stage vdd vss pd inp inn outp outn ph0 ph1 ph2 ph3 flush gear ibias vcm

* Every NMOS that follows ibias is built of 0.6/0.35 fingers at 0.5 uA each, because
* the kit's narrow-width effect breaks current ratios between unequal finger widths.
* The input family is lvt: the kit gives it about a twentieth of the regular device's
* flicker noise at 5 MHz.

* Power-down inverter
* 0.42/0.25: minimum width, long enough to keep leakage low
xpd_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Replicas
* ibias splits at the cascode gate into the input replica (1.5 uA through 200 kOhm) and the
* load replica (0.5 uA through 600 kOhm). Both drops put the replicas at the input devices'
* drain voltage. The servo's trim fingers share the input replica's node, so its correction
* never reaches the loads.
xinput_drop ibias gate_bias vss sky130_fd_pr__res_high_po w=0.35 l=200.1
* 1 finger with 50 kOhm; the servo's 2 trim fingers carry the other 1 uA
xinput_replica_cascode gate_bias ibias input_replica_mid vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinput_replica input_replica_mid gate_bias input_replica_source vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
xinput_replica_res input_replica_source vss vss sky130_fd_pr__res_high_po w=0.35 l=52.7
xload_drop ibias replica_gate vss sky130_fd_pr__res_high_po w=0.35 l=600.2
* 1 finger with 50 kOhm: 0.5 uA
xreplica_cascode replica_gate ibias replica_mid vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
xreplica replica_mid replica_gate replica_source vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
xreplica_res replica_source vss vss sky130_fd_pr__res_high_po w=0.35 l=52.7

* Load sink
* Its gate follows the load replica through 360 kOhm and 0.5 pF. After an enable edge the
* loads then wait for the input gates, which charge through Rb and Cc, and stage 1 does not
* swing far enough to kick stage 2's gates.
xload_delay_1 replica_gate load_delay_1 vss sky130_fd_pr__res_high_po w=0.35 l=90
xload_delay_2 load_delay_1 load_delay_2 vss sky130_fd_pr__res_high_po w=0.35 l=90
xload_delay_3 load_delay_2 load_delay_3 vss sky130_fd_pr__res_high_po w=0.35 l=90
xload_delay_4 load_delay_3 load_gate vss sky130_fd_pr__res_high_po w=0.35 l=90
xload_delay_cap load_gate vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 2 fingers with 25 kOhm: 1 uA
xload_sink_cascode pbias ibias load_sink_mid vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=2 mult=2
xload_sink load_sink_mid load_gate load_sink_source vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=2 mult=2
xload_sink_res load_sink_source vss vss sky130_fd_pr__res_high_po w=0.69 l=52
* Fixed loads are 0.5/4 fingers at 0.25 uA: gm/I near 7.5 for low load noise
xload_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4

* Input coupling and gate bias
* 22.2 x 22.2 um: 1 pF, 32 kOhm at 5 MHz
xcouple_p gate_p inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcouple_n gate_n inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* Rb 360 kOhm in four segments, so the model spreads the poly capacitance along the line
xbias_p1 gate_p bias_p1 vss sky130_fd_pr__res_high_po w=0.35 l=90
xbias_p2 bias_p1 bias_p2 vss sky130_fd_pr__res_high_po w=0.35 l=90
xbias_p3 bias_p2 bias_p3 vss sky130_fd_pr__res_high_po w=0.35 l=90
xbias_p4 bias_p3 gate_bias vss sky130_fd_pr__res_high_po w=0.35 l=90
xbias_n1 gate_n bias_n1 vss sky130_fd_pr__res_high_po w=0.35 l=90
xbias_n2 bias_n1 bias_n2 vss sky130_fd_pr__res_high_po w=0.35 l=90
xbias_n3 bias_n2 bias_n3 vss sky130_fd_pr__res_high_po w=0.35 l=90
xbias_n4 bias_n3 gate_bias vss sky130_fd_pr__res_high_po w=0.35 l=90

* Input pair
* 10 fingers (6/0.35): gm near 100 uS at 5 uA, 3.8 mV offset sigma per device
xinput_p drain_p gate_p source_p vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=10 mult=10
xinput_n drain_n gate_n source_n vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=10 mult=10
* 5 kOhm degeneration: effective gm near 64 uS with the body effect
xdegen_p source_p vss vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xdegen_n source_n vss vss sky130_fd_pr__res_high_po w=1.41 l=20.5
* Cascodes remove the Miller load that the gate puts on the previous stage
* 10 fingers: the replica cascode's density, input drains near 0.18 V
xcascode_p outn ibias drain_p vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=10 mult=10
xcascode_n outp ibias drain_n vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=10 mult=10

* Fixed loads
* 15 fingers: 3.75 uA, three quarters of the side current
xload_p outp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 mult=15
xload_n outn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 mult=15

* Common-mode sense
* Rcm 360 kOhm in four segments: part of Rout, and a differential virtual ground at sense
xsense_p1 outp sense_p1 vss sky130_fd_pr__res_high_po w=0.35 l=90
xsense_p2 sense_p1 sense_p2 vss sky130_fd_pr__res_high_po w=0.35 l=90
xsense_p3 sense_p2 sense_p3 vss sky130_fd_pr__res_high_po w=0.35 l=90
xsense_p4 sense_p3 sense vss sky130_fd_pr__res_high_po w=0.35 l=90
xsense_n1 outn sense_n1 vss sky130_fd_pr__res_high_po w=0.35 l=90
xsense_n2 sense_n1 sense_n2 vss sky130_fd_pr__res_high_po w=0.35 l=90
xsense_n3 sense_n2 sense_n3 vss sky130_fd_pr__res_high_po w=0.35 l=90
xsense_n4 sense_n3 sense vss sky130_fd_pr__res_high_po w=0.35 l=90

* Error amplifier
* A PMOS pair on split tails: its headroom is vdd less vcm and the pair's Vsg, so it grows as
* vcm falls.
* 1 load finger each: 0.25 uA
xtail_sense tail_sense pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_ref tail_ref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* lvt 16/1: deep weak inversion for a low Vsg, and area for the offset
xerror_sense error_sense sense tail_sense vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xerror_ref error_ref vcm tail_ref vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 540 kOhm between the tails sets the loop's transconductance near 12 uS at the outputs
xerror_degen tail_sense tail_ref vss sky130_fd_pr__res_high_po w=0.35 l=380.3
* NMOS diodes on both drains keep the pair balanced; 0.5/2 for a pole far above the loop
xerror_load_sense error_sense error_sense vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xerror_load_ref error_ref error_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2 fingers: 0.5 uA into the common-mode diode
xerror_mirror cmfb error_sense vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
* 2 fingers of 0.5/0.5 at 0.25 uA each: short, so its pole sits well above the loop's unity gain
xcmfb_diode cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2

* Common-mode loads
* 5 fingers: 1.25 uA, a quarter of the side current
xcmfb_p outp cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=5 mult=5
xcmfb_n outn cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=5 mult=5

* Servo
* It sinks part of the input replica's current, so it moves gate_bias and nothing else.
xservo vdd vss pd gear sense vcm pbias ibias gate_bias jamrel_servo

* Mixer
xmixer vdd vss pd outp outn ph0 ph1 ph2 ph3 flush jamrel_mixer

* Power-down clamps
* 0.42/0.25: minimum width, low leakage and junction load
xclamp_bias ibias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_pbias pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_cmfb cmfb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_error error_sense pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_gate gate_bias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_outp outp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_outn outn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends jamrel_stage
