jamrel detector: integrate and dump over 0 1 1 0 0 at three stage-2 output levels

.param amp=0.125
.param phase=37

* supplies: the detector on its own source
Vdd_det vdd_det 0 {vdd}
Vdd vdd 0 {vdd}
* pd held for the first microsecond gives the comparator's latch a defined start
Vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* bias cell on its own supply, so each block's current is read alone
Vdd_bias vdd_bias 0 {vdd}
Xbias vdd_bias 0 pd ib1 ib2 ibias ithr cm_src vdump jamrel_bias
Xib1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Stage-2 output stand-in: the N-path staircase (four steps per 5 MHz clock period, phase
* turning at 20 kHz), its envelope rising and falling with the filters' 1.15 us, behind 150 kOhm
* per side. The 1.375 gain roughly makes up the divider with the detector's 400 kOhm, so amp is
* close to the peak differential level at the detector's pins (printed as input_mv).
Benvelope envelope 0 V = u(time - 20u) * (1 - exp(-(time - 20u) / 1.15u))
+ - u(time - 40u) * (1 - exp(-(time - 40u) / 1.15u))
Bcarrier carrier 0 V = cos(2 * pi * 20k * time + {phase} * pi / 180 - (pi / 2) * floor(4 * 5e6 * time))
Bsource_p source_p 0 V = v(cm_src) + 0.5 * 1.375 * {amp} * v(envelope) * v(carrier)
Bsource_n source_n 0 V = v(cm_src) - 0.5 * 1.375 * {amp} * v(envelope) * v(carrier)
Rsource_p source_p inp 150k
Rsource_n source_n inn 150k

* control: dump held for 9 us after reset, then 0.5 to 2.5 us after every bit edge
Vdump_ctl dump_drive 0 pwl(0 {vdd} 9u {vdd} 9.001u 0
+ 10.5u 0 10.501u {vdd} 12.5u {vdd} 12.501u 0
+ 20.5u 0 20.501u {vdd} 22.5u {vdd} 22.501u 0
+ 30.5u 0 30.501u {vdd} 32.5u {vdd} 32.501u 0
+ 40.5u 0 40.501u {vdd} 42.5u {vdd} 42.501u 0
+ 50.5u 0 50.501u {vdd} 52.5u {vdd} 52.501u 0)
Rdump_ctl dump_drive dump 1k
Vbitclk bitclk_drive 0 pulse(0 {vdd} 10u 1n 1n 5u 10u)
Rbitclk bitclk_drive bitclk 1k

Xdet vdd_det 0 pd inp inn ibias ithr vdump dump vint jamrel_detector
Xcmp vdd 0 pd bitclk vint vdump q jamrel_comparator
* one standard-cell input on q
Cq q 0 3f

.tran 5n 60.5u
.save v(vint) v(vdump) v(q) v(inp) v(inn) i(Vdd_det) i(Vdd)

.control
set num_threads=1
compose levels values 0.079 0.125 0.198
let ends = unitvec(15)
let residue_worst = 0
let vint_low = 10
let vint_high = -10
let errors = 0
compose pattern values 0 1 1 0 0
let failed = 0
let idd_ua = -1
let comparator_idd_na = -1
let input_mv = -1
let pass = 0
while pass < 3
  let level = levels[pass]
  alterparam amp = $&level
  reset
  tran 5n 60.5u
  let vcap = v(vint) - v(vdump)

  * integrator at each decision and residue at each dump release
  let bit = 0
  while bit < 5
    let tend = 20u + bit * 10u - 2n
    let trelease = 12.5u + bit * 10u + 5n
    let tq = 20.5u + bit * 10u
    let vend = -10
    let vres = -10
    let qval = -10
    meas tran vend find vcap at=$&tend
    meas tran vres find vcap at=$&trelease
    meas tran qval find v(q) at=$&tq
    if vend < -5 or vres < -5 or qval < -5
      let failed = 1
    end
    let ends[pass * 5 + bit] = vend
    if abs(vres) > residue_worst
      let residue_worst = abs(vres)
    end
    let decided = 0
    if qval > 0.8
      let decided = 1
    end
    if abs(decided - pattern[bit]) > 0.5
      let errors = errors + 1
    end
    let bit = bit + 1
  end

  let vmin = 10
  let vmax = -10
  meas tran vmin min v(vint) from=10u to=60u
  meas tran vmax max v(vint) from=10u to=60u
  if vmin > 5 or vmax < -5
    let failed = 1
  end
  if vmin < vint_low
    let vint_low = vmin
  end
  if vmax > vint_high
    let vint_high = vmax
  end

  * supply currents and input level at the nominal level, from the transient
  if pass = 1
    let idd = 1
    let icmp = 1
    meas tran idd avg i(Vdd_det) from=10u to=60u
    meas tran icmp avg i(Vdd) from=10u to=60u
    let idd_ua = -idd * 1e6
    let comparator_idd_na = -icmp * 1e9
    let vin = -1
    let vdiff = v(inp) - v(inn)
    meas tran vin max vdiff from=33u to=40u
    let input_mv = vin * 1000
  end
  let pass = pass + 1
end

if failed > 0 or idd_ua < 0 or comparator_idd_na < 0 or input_mv < 0
  echo "error: a measurement of the detector bench did not run"
else
  let residue_mv = residue_worst * 1000
  let one_after_zero_low_mv = ends[1] * 1000
  let zero_after_one_low_mv = ends[3] * 1000
  let one_after_zero_mv = ends[6] * 1000
  let one_mv = ends[7] * 1000
  let zero_after_one_mv = ends[8] * 1000
  let zero_mv = ends[9] * 1000
  let one_after_zero_high_mv = ends[11] * 1000
  let zero_after_one_high_mv = ends[13] * 1000
  let vint_min_mv = vint_low * 1000
  let vint_max_mv = vint_high * 1000
  echo "residue_mv = $&residue_mv"
  echo "one_mv = $&one_mv"
  echo "zero_mv = $&zero_mv"
  echo "one_after_zero_mv = $&one_after_zero_mv"
  echo "zero_after_one_mv = $&zero_after_one_mv"
  echo "one_after_zero_low_mv = $&one_after_zero_low_mv"
  echo "zero_after_one_low_mv = $&zero_after_one_low_mv"
  echo "one_after_zero_high_mv = $&one_after_zero_high_mv"
  echo "zero_after_one_high_mv = $&zero_after_one_high_mv"
  let zero_margin_high_mv = -zero_after_one_high_mv
  echo "zero_margin_high_mv = $&zero_margin_high_mv"
  echo "vint_min_mv = $&vint_min_mv"
  echo "vint_max_mv = $&vint_max_mv"
  echo "input_mv = $&input_mv"
  echo "idd_ua = $&idd_ua"
  echo "comparator_idd_na = $&comparator_idd_na"
  echo "bit_errors = $&errors"
end
.endc

.end
