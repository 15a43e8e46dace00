* nodecap: capacitance and resistance on the stage-1 outputs inside jamrel_filter, every path off
.include header.spice
.include filter_probe.spice

vdd vdd 0 {vdd}
vpd pd 0 0

* bias as in the filter bench
iib1 vdd ib1 2u
rib1 vdd ib1 20meg
iib2 vdd ib2 2u
rib2 vdd ib2 20meg
vvcm vcmsrc 0 0.552
rvcm vcmsrc vcm 10k

* input at rest through 5 kOhm per side
vsrc src 0 0.9
rsrcp src inp 5k
rsrcn src inn 5k

* every phase low, so the mixer shows only its switches' junctions
xfilter vdd 0 pd inp inn outp outn 0 0 0 0 0 0 ib1 ib2 vcm vcm s1p s1n jamrel_filter_probe

* stage 2 loaded like the detector's input: 400 kOhm per side to a bypassed midpoint
xloadp outp loadmid 0 sky130_fd_pr__res_high_po w=0.35 l=400
xloadn outn loadmid 0 sky130_fd_pr__res_high_po w=0.35 l=400
xbypass loadmid 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* differential test current into the stage-1 outputs
itestp 0 s1p dc 0 ac 1
itestn s1n 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 5.02meg 5.02meg
let y = 1/v(s1p)
let rout1_kohm = 1e-3/real(y)
let cout1_ff = 1e15*imag(y)/(2*pi*5.02e6)
echo "rout1_kohm = $&rout1_kohm"
echo "cout1_ff = $&cout1_ff"
.endc
.end
