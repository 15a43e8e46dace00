* jamrel_bias: constant-gm reference, start-up, mirrors, vcm and vdump
.subckt jamrel_bias vdd vss pd ib1 ib2 ibd ithr vcm vdump

* pd inverter
XMpdbp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdbn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* beta multiplier core
* 10/1 nmos: weak to moderate inversion at 1 uA, so the current is set by ln(4) Ut / R
XM1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* four separate 10/1 copies: K = 4
XM2a pdiode ngate src vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2b pdiode ngate src vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2c pdiode ngate src vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2d pdiode ngate src vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Rs about 52 kOhm: 1 uA at tt
XRs src vss vss sky130_fd_pr__res_high_po w=0.35 l=47
* 4/2 pmos unit: long channel for output resistance, Vsg near 1.1 V at ss_cold
XM3 ngate pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down clamps
XMcn ngate pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcp pdiode pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up
* the injector pulls the pmos gates toward the nmos gates until the sense node rises
* 0.42/8 pmos: about 0.1 uA of sense current once the core runs
XMsy sense pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsyc sense pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sense node holds zero at power-up, small so the kick ends early
XCsy sense vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* kick = NOR(sense, pd), long channels limit crowbar while sense rises
XMkp1 kmid sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp2 kick pd kmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkn1 kick sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkn2 kick pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* injector and its own pd switch: without it, clamp and injector would short in power-down
* 0.42/4 injector: a gentle kick, so vcm does not overshoot at ff_hot
XMinj pdiode kick injmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinjs injmid pdb ngate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* block currents, 1 uA a unit at tt
* two units a stage: 1.5 uA for its input replica and 0.5 uA for its load replica
XMo1 ib1 pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo1b ib1 pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo2 ib2 pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo2b ib2 pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMod ibd pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* threshold current: 0.060 of a unit (0.059 to 0.061 over corners), about 0.12 of the squarer's
* tail, which centres the detector's worst seeds between its two worst transitions.
* One narrow long device: a stack of units would put 1.2 pF more on the mirror gates and slow start-up.
XMot ithr pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PTAT string for vdump's tap
* The follower's Vsg falls with temperature while this tap rises, so vdump stays put.
XMov vptat pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRv2 vptat vref vss sky130_fd_pr__res_high_po w=0.35 l=260
XRv3 vref vss vss sky130_fd_pr__res_high_po w=0.35 l=340

* vcm
* Half a unit into Rb, and the PNP's VBE through Rc: vcm = (Rb || Rc) I + VBE Rb / (Rb + Rc).
* I R is PTAT and free of the resistor's spread, VBE falls with temperature, and the ratio of
* Rb to Rc sets their balance: 0.544 to 0.558 V over the locked and crossed corners.
* two units in series: half a unit, which halves this branch's power for twice the resistor
XMoc_a vcm_mid pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMoc_b vcm pdiode vcm_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 865 um: about 870 kOhm
XRb vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=865
* 1072 um: about 1.08 MOhm
XRc vbe vcm vss sky130_fd_pr__res_high_po w=0.35 l=1072
* half a unit into the PNP, of which Rc takes about 0.15 uA back to vcm
XMoe_a vbe_mid pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMoe_b vbe pdiode vbe_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the kit's vertical PNP, collector and base on vss
XQ vss vss vbe sky130_fd_pr__pnp_05v5_W0p68L0p68
* 0.8 pF: a 0.4 us pole with Rb || Rc, and quiet against the error amplifiers' gates
XCvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vdump follower
* the integrator's charge returns through vdump, so it is a source follower, not the string
XMfb vdump pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/1 lvt pmos, body on source: Vsg of 0.3 to 0.65 V falls as vref rises with temperature, 1/gm near 40 kOhm
XMf vss vref vdump vdump sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfc vdump pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCvd vdump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends jamrel_bias
