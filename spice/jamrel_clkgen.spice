* jamrel_clkgen: enable synchroniser, divide by two, quadrature phases and the logic's clock and reset

* The helper cells default to 0.42/0.15 nfets and 0.42/0.25 pfets, the smallest devices that switch a
* few fF in well under a nanosecond. Short nfets are kept where the clock runs because they switch
* less gate charge, and they leak only about 50 pA/um at ff, 85 C. No pfet is shorter than 0.25
* because pfet_01v8 leaks about 57 nA/um at L = 0.15 there (1.4 nA/um at 0.18, 5 pA/um at 0.25).
* Blocks that toggle only at start-up use 0.25 nfets as well.

* inverter
.subckt jamrel_clkgen_inv a y vdd vss wn=0.42 wp=0.42 lenn=0.15 lenp=0.25
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lenn} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lenp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* nand2, b at the bottom of the stack
.subckt jamrel_clkgen_nand2 a b y vdd vss wn=0.42 wp=0.42 lenn=0.15 lenp=0.25
Xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l={lenn} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lenn} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lenp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lenp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* nor2, b at the top of the stack
.subckt jamrel_clkgen_nor2 a b y vdd vss wn=0.42 wp=0.42 lenn=0.15 lenp=0.25
Xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lenn} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lenn} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lenp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpa y a mid vdd sky130_fd_pr__pfet_01v8 w={wp} l={lenp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* nand3, c next to the output
.subckt jamrel_clkgen_nand3 a b c y vdd vss wn=0.42 wp=0.42 lenn=0.15 lenp=0.25
Xnc y c m1 vss sky130_fd_pr__nfet_01v8 w={wn} l={lenn} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l={lenn} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xna m2 a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lenn} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lenp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lenp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lenp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* transmission gate, nfet gate g, pfet gate gb
.subckt jamrel_clkgen_tg x y g gb vdd vss lenn=0.15
Xn x g y vss sky130_fd_pr__nfet_01v8 w=0.42 l={lenn} ad=0.12 as=0.12 pd=1.42 ps=1.42
Xp x gb y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* D flop on the rising edge of ck, cleared by r (rb is its complement)
* The master resets through a nand so that it also holds a 0 while ck is high.
.subckt jamrel_clkgen_dffr d ck ckb r rb q qb vdd vss lenn=0.15 wpo=0.42
Xt1 d m ckb ck vdd vss jamrel_clkgen_tg lenn={lenn}
Xg1 m rb mb vdd vss jamrel_clkgen_nand2 lenn={lenn}
Xi1 mb mf vdd vss jamrel_clkgen_inv lenn={lenn}
Xt2 mf m ck ckb vdd vss jamrel_clkgen_tg lenn={lenn}

Xt3 mb s ck ckb vdd vss jamrel_clkgen_tg lenn={lenn}
Xg2 s r q vdd vss jamrel_clkgen_nor2 lenn={lenn} wp={wpo}
Xi2 q qb vdd vss jamrel_clkgen_inv lenn={lenn}
Xt4 qb s ckb ck vdd vss jamrel_clkgen_tg lenn={lenn}
.ends

* latch open while ck is low, output low while rb is low
.subckt jamrel_clkgen_latchr d ck ckb rb q qb vdd vss
Xt1 d m ckb ck vdd vss jamrel_clkgen_tg lenn=0.25
Xg1 m rb qb vdd vss jamrel_clkgen_nand2 lenn=0.25
Xi1 qb q vdd vss jamrel_clkgen_inv lenn=0.25
Xt2 q m ck ckb vdd vss jamrel_clkgen_tg lenn=0.25
.ends

* latch open while ck is low, from the inverted input, cleared by r
.subckt jamrel_clkgen_latchn db ck ckb r q qb vdd vss
Xt1 db s ckb ck vdd vss jamrel_clkgen_tg
Xg1 s r q vdd vss jamrel_clkgen_nor2
Xi1 q qb vdd vss jamrel_clkgen_inv
Xt2 qb s ck ckb vdd vss jamrel_clkgen_tg
.ends

* inverting Schmitt trigger
* 0.42/0.5 throughout: the input crosses over microseconds, so the devices are kept weak to limit
* the crossing current.
.subckt jamrel_clkgen_schmitt a y vdd vss
Xp1 py a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xp2 y a py vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xp3 py y vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xn2 y a ny vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xn1 ny a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xn3 ny y vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends


.subckt jamrel_clkgen vdd vss pd clk ph0 ph1 ph2 ph3 clk_logic rst_logic

* power-on reset
* The chain conducts only once vdd is above the hvt threshold and gets stronger as vdd rises, so a
* 10 us ramp ends with por_cap far below the trip point. Once por_cap is at vdd nothing conducts.
* 0.55/20 hvt, five in series: about 4 to 11 us of hold after a 10 us ramp from ff_hot to ss_cold.
* The bins at W = 0.42 and L >= 8 fail BSIM4 parameter checks at ss, 0 C, so W is 0.55.
Xr1 vdd vss r1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
Xr2 r1 vss r2 vdd sky130_fd_pr__pfet_01v8_hvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
Xr3 r2 vss r3 vdd sky130_fd_pr__pfet_01v8_hvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
Xr4 r3 vss r4 vdd sky130_fd_pr__pfet_01v8_hvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
Xr5 r4 vss por_cap vdd sky130_fd_pr__pfet_01v8_hvt w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
* 7/8 nfet gates, two: about 0.9 pF in inversion, four times denser than MIM
Xc1 vss por_cap vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xc2 vss por_cap vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xpor por_cap por vdd vss jamrel_clkgen_schmitt

* reset: pd or power-on
Xrn pd por rstb vdd vss jamrel_clkgen_nor2 lenn=0.25
* 0.64/0.25 and 1.0/0.25: rst drives the clear of six flops and a latch
Xri rstb rst vdd vss jamrel_clkgen_inv lenn=0.25 wn=0.64 wp=1.0

* clock gate, stopped in reset
Xcg clk rstb ck0b vdd vss jamrel_clkgen_nand2
Xci ck0b ck0 vdd vss jamrel_clkgen_inv

* enable synchroniser, on the falling edge of clk
* Its clock stops once run is set, which happens while clk is high, so the last edge is whole.
Xsg ck0 run syncb vdd vss jamrel_clkgen_nor2 lenn=0.25
Xsi syncb sync vdd vss jamrel_clkgen_inv lenn=0.25
Xs1 vdd syncb sync rst rstb sync1 sync1b vdd vss jamrel_clkgen_dffr lenn=0.25
Xs2 sync1 syncb sync rst rstb enable enableb vdd vss jamrel_clkgen_dffr lenn=0.25

* glitch-free clock gate: the latch follows enable only while clk is low
Xlat enable ck0 ck0b rstb open openb vdd vss jamrel_clkgen_latchr
* 0.84/0.25 pfets: the stack drives the decode, the delay and gl
Xge ck0b openb ge vdd vss jamrel_clkgen_nor2 wp=0.84
Xgl ge runb gl vdd vss jamrel_clkgen_nor2
* wire loads
Cwge ge vss 2f
Cwgl gl vss 2f

* non-overlap delay
* The divider runs on a copy of the clock delayed by this RC, and each phase is gated by the level of
* the undelayed clock, so a phase ends at its clk edge and the next starts one delay later.
* 0.35/250 res_high_po, about 230 kOhm, into the 0.42/0.5 receiver: a gap near 2.5 ns at tt.
* By hand, a chain of long gates with the same delay would switch several times the charge.
Xd1 ge d1 vdd vss jamrel_clkgen_inv
Xrd d1 d2 vss sky130_fd_pr__res_high_po w=0.35 l=250
Xd2 d2 d3 vdd vss jamrel_clkgen_inv lenn=0.5 lenp=0.5
Xd3 d3 fckb vdd vss jamrel_clkgen_inv
Xd4 fckb fck vdd vss jamrel_clkgen_inv
* wire loads
Cwfck fck vss 2f
Cwfckb fckb vss 2f

* divide by two: I toggles on the rising edge, Q takes I while the clock is low
Xfi ib fck fckb rst rstb i ib vdd vss jamrel_clkgen_dffr
Xfq ib fck fckb rst q qb vdd vss jamrel_clkgen_latchn

* run and the logic reset counter, clocked by I until the count is done
Xci1 i count2b cib vdd vss jamrel_clkgen_nand2 lenn=0.25
Xci2 cib ci vdd vss jamrel_clkgen_inv lenn=0.25
Xrun vdd ci cib rst rstb run runb vdd vss jamrel_clkgen_dffr lenn=0.25
Xn1 run cib ci rst rstb count1 count1b vdd vss jamrel_clkgen_dffr lenn=0.25
Xn2 count1 cib ci rst rstb count2 count2b vdd vss jamrel_clkgen_dffr lenn=0.25
* 0.84/0.25 pfet: holds the reset pins of the logic and the isolation gates
Xrl count2 rst_logic vdd vss jamrel_clkgen_inv wp=0.84 lenn=0.25

* phase decode
Xp0 i qb ge p0b vdd vss jamrel_clkgen_nand3
Xp1 i q gl p1b vdd vss jamrel_clkgen_nand3
Xp2 ib q ge p2b vdd vss jamrel_clkgen_nand3
Xp3 ib qb gl p3b vdd vss jamrel_clkgen_nand3

* phase drivers
* 0.5/0.15 and 1.2/0.25: edges of 1 to 2.5 ns into 100 fF of switch gates and wire
Xb0 p0b ph0 vdd vss jamrel_clkgen_inv wn=0.5 wp=1.2
Xb1 p1b ph1 vdd vss jamrel_clkgen_inv wn=0.5 wp=1.2
Xb2 p2b ph2 vdd vss jamrel_clkgen_inv wn=0.5 wp=1.2
Xb3 p3b ph3 vdd vss jamrel_clkgen_inv wn=0.5 wp=1.2

* logic clock
* 0.42/0.15 and 1.0/0.25: 0.5 to 1.5 ns edges into 50 fF of flop clock pins
Xbl ib clk_logic vdd vss jamrel_clkgen_inv wp=1.0

.ends
