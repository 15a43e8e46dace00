* clkgen: phases, logic clock and reset after an enable edge and after a supply ramp, with the power gate

* ramp=1 turns both supplies into a 10 us ramp from zero, with pd held low
.param ramp=0

* supplies, one per block
vck vdda 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
vpg vddp 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})

* bench clock, 10 MHz, 50% duty, 1 ns edges through 1 kOhm
* It comes from another domain, so it keeps its full swing while our supply ramps.
vclk clks 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
rclk clks clk 1k

* enable edge at 1.03 us, in the middle of a high clk phase
vpd pds 0 pwl(0 {vdd*(1-ramp)} 1.03u {vdd*(1-ramp)} 1.031u 0)
rpd pds pd 1k

xck vdda 0 pd clk ph0 ph1 ph2 ph3 clk_logic rst_logic jamrel_clkgen

* mixer switches of both stages and their wires on each phase
cph0 ph0 0 100f
cph1 ph1 0 100f
cph2 ph2 0 100f
cph3 ph3 0 100f
* 50 fF of logic clock pins, of which the stand-in inverters below give about 9 fF
ccl clk_logic 0 41f

xpg vddp 0 pd rst_logic vdd_logic dump_in dump dump_in flush dout_in gear dout_in dout vdd_logic valid
+ jamrel_pgate

* stand-in logic
* Two inverters on vdd_logic move 0.3 pC at every clk_logic edge and drive dump_in and dout_in.
* valid_in sits at vdd_logic, so one isolated input is high during reset.
xl1n dump_in clk_logic 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1p dump_in clk_logic vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2n dout_in dump_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2p dout_in dump_in vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cl1 dump_in 0 170f
cl2 dout_in 0 170f
* supply capacitance of the logic itself (wells and gates), an estimate
cwell vdd_logic 0 300f
cdump dump 0 10f
cdout dout 0 10f
cvalid valid 0 10f

* a second power gate with its logic-side inputs floating midway and rst_logic high
vpf vddf 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
vmid mid 0 pwl(0 {vdd*(1-ramp)/2} 10u {vdd/2})
xpf vddf 0 0 vddf vdd_logic_float mid dump_float mid flush_float mid gear_float mid dout_float mid valid_float
+ jamrel_pgate

.control
set num_threads=1
save v(vdda) v(pd) v(ph0) v(ph1) v(ph2) v(ph3) v(clk_logic) v(rst_logic) v(vdd_logic) v(dump) v(dout) v(valid) i(vck) i(vpg) i(vpf) v(xck.por)

* enable edge with the supply up
tran 2n 3.2u

meas tran vsup find v(vdda) at=0.5u
let half = vsup/2

let first_phase_width_ns = -1
meas tran tw0 trig v(ph0) val=$&half rise=1 targ v(ph0) val=$&half fall=1
let first_phase_width_ns = tw0*1e9
let first_clk_logic_width_ns = -1
meas tran tcl trig v(clk_logic) val=$&half rise=1 targ v(clk_logic) val=$&half fall=1
let first_clk_logic_width_ns = tcl*1e9

* ph0 must come first
meas tran tr0 when v(ph0)=$&half rise=1
meas tran tr1 when v(ph1)=$&half rise=1
meas tran tr2 when v(ph2)=$&half rise=1
meas tran tr3 when v(ph3)=$&half rise=1
let enable_phase_order = 0
if (tr0 < tr1) & (tr1 < tr2) & (tr2 < tr3)
  let enable_phase_order = 1
end

* gaps and widths over six cycles of the phases
let min_gap_ns = 1e3
let min_width_ns = 1e3
let max_width_ns = 0
let n = 1
while n <= 6
  let m = n + 1
  let g = -1e3
  meas tran g trig v(ph0) val=$&half fall=$&n targ v(ph1) val=$&half rise=$&n
  if g*1e9 < min_gap_ns
    let min_gap_ns = g*1e9
  end
  let g = -1e3
  meas tran g trig v(ph1) val=$&half fall=$&n targ v(ph2) val=$&half rise=$&n
  if g*1e9 < min_gap_ns
    let min_gap_ns = g*1e9
  end
  let g = -1e3
  meas tran g trig v(ph2) val=$&half fall=$&n targ v(ph3) val=$&half rise=$&n
  if g*1e9 < min_gap_ns
    let min_gap_ns = g*1e9
  end
  let g = -1e3
  meas tran g trig v(ph3) val=$&half fall=$&n targ v(ph0) val=$&half rise=$&m
  if g*1e9 < min_gap_ns
    let min_gap_ns = g*1e9
  end
  foreach k 0 1 2 3
    let wd = -1
    meas tran wd trig v(ph$k) val=$&half rise=$&n targ v(ph$k) val=$&half fall=$&n
    if wd*1e9 < min_width_ns
      let min_width_ns = wd*1e9
    end
    if wd*1e9 > max_width_ns
      let max_width_ns = wd*1e9
    end
  end
  let n = n + 1
end

meas tran tpd when v(pd)=$&half fall=1
let rst_release_us = -1
meas tran trel trig v(pd) val=$&half fall=1 targ v(rst_logic) val=$&half fall=1
let rst_release_us = trel*1e6

* currents: running over five logic clock cycles, power-down before the enable edge
meas tran irun avg i(vck) from=2u to=3u
meas tran ipd avg i(vck) from=0.2u to=1u
meas tran ipg avg i(vpg) from=0.2u to=1u
let run_current_ua = -irun*1e6
let pd_current_na = -ipd*1e9
let pgate_pd_current_na = -ipg*1e9
meas tran ipf avg i(vpf) from=0.2u to=1u
let pgate_float_current_na = -ipf*1e9

* power gate: rail rise after the enable edge, droop at logic clock edges, isolation in reset
let rail = 0.95*vsup
let pgate_rise_ns = -1
meas tran trail trig v(pd) val=$&half fall=1 targ v(vdd_logic) val=$&rail rise=1
let pgate_rise_ns = trail*1e9
meas tran ipeak min i(vpg) from=1u to=1.2u
let pgate_inrush_ua = -ipeak*1e6
meas tran vlmin min v(vdd_logic) from=2u to=3u
let pgate_droop_pct = 100*(vsup - vlmin)/vsup
let tiso = tpd + trel - 2n
meas tran iso1 max v(dump) from=0.2u to=$&tiso
meas tran iso2 max v(dout) from=0.2u to=$&tiso
meas tran iso3 max v(valid) from=0.2u to=$&tiso
let iso_max_mv = 1e3*iso1
if iso2 > iso1
  let iso_max_mv = 1e3*iso2
end
if 1e3*iso3 > iso_max_mv
  let iso_max_mv = 1e3*iso3
end
meas tran live max v(dump) from=2u to=3u
let pgate_output_live = 0
if live > half
  let pgate_output_live = 1
end

echo "first_phase_width_ns = $&first_phase_width_ns"
echo "first_clk_logic_width_ns = $&first_clk_logic_width_ns"
echo "enable_phase_order = $&enable_phase_order"
echo "min_gap_ns = $&min_gap_ns"
echo "min_phase_width_ns = $&min_width_ns"
echo "max_phase_width_ns = $&max_width_ns"
echo "rst_release_us = $&rst_release_us"
echo "run_current_ua = $&run_current_ua"
echo "pd_current_na = $&pd_current_na"
echo "pgate_rise_ns = $&pgate_rise_ns"
echo "pgate_inrush_ua = $&pgate_inrush_ua"
echo "pgate_droop_pct = $&pgate_droop_pct"
echo "pgate_pd_current_na = $&pgate_pd_current_na"
echo "pgate_float_current_na = $&pgate_float_current_na"
echo "pgate_iso_max_mv = $&iso_max_mv"
echo "pgate_output_live = $&pgate_output_live"

* supply ramp over 10 us with pd low, from all nodes at zero
alterparam ramp=1
reset
tran 2n 23u 0 20n

meas tran vsup2 find v(vdda) at=22u
let half2 = vsup2/2
let ramp_release_after_ramp_us = -100
meas tran trel2 when v(rst_logic)=$&half2 fall=last
let ramp_release_after_ramp_us = (trel2 - 10u)*1e6
* rst_logic must follow the supply once it passes half of its final value
let lag = v(vdda) - v(rst_logic)
meas tran lagmax max lag from=5u to=10u
let ramp_reset_held = 0
if lagmax < 0.1*vsup2
  let ramp_reset_held = 1
end

meas tran tq0 when v(ph0)=$&half2 rise=1
meas tran tq1 when v(ph1)=$&half2 rise=1
meas tran tq2 when v(ph2)=$&half2 rise=1
meas tran tq3 when v(ph3)=$&half2 rise=1
let ramp_phase_order = 0
if (tq0 < tq1) & (tq1 < tq2) & (tq2 < tq3) & (tq3 - tq0 < 200n)
  let ramp_phase_order = 1
end
let ramp_first_phase_width_ns = -1
meas tran tw2 trig v(ph0) val=$&half2 rise=1 targ v(ph0) val=$&half2 fall=1
let ramp_first_phase_width_ns = tw2*1e9
let tpre = tq0 - 2n
meas tran pk0 max v(ph0) from=0 to=$&tpre
meas tran pk1 max v(ph1) from=0 to=$&tpre
meas tran pk2 max v(ph2) from=0 to=$&tpre
meas tran pk3 max v(ph3) from=0 to=$&tpre
let ramp_phase_peak_mv = 1e3*pk0
foreach k 1 2 3
  if 1e3*pk$k > ramp_phase_peak_mv
    let ramp_phase_peak_mv = 1e3*pk$k
  end
end
meas tran tpor when v(xck.por)=$&half2 fall=last
let ramp_por_release_us = tpor*1e6

echo "ramp_release_after_ramp_us = $&ramp_release_after_ramp_us"
echo "ramp_reset_held = $&ramp_reset_held"
echo "ramp_phase_order = $&ramp_phase_order"
echo "ramp_first_phase_width_ns = $&ramp_first_phase_width_ns"
echo "ramp_phase_peak_mv = $&ramp_phase_peak_mv"
echo "ramp_por_release_us = $&ramp_por_release_us"
.endc
.end
