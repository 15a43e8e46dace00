jamrel detector margins: a 1 after a 0 at the low level, a 0 after a 1 at the high level

.param low=0.079
.param high=0.198
* ngspice reads {high - low} on a B line as high - (low * ...), so the step is a param of its own
.param rise={high-low}
* The bits run 10 us earlier than in the detector bench, and 72 degrees more phase gives the
* two worst bits the same carrier there.
.param phase=109

* supplies: the detector on its own source
Vdd_det vdd_det 0 {vdd}
Vdd vdd 0 {vdd}
* pd held for the first microsecond gives the comparator's latch a defined start
Vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* bias cell on its own supply
Vdd_bias vdd_bias 0 {vdd}
Xbias vdd_bias 0 pd ib1 ib2 ibias ithr cm_src vdump jamrel_bias
Xib1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Stage-2 output stand-in as in the detector bench, over bits 1 1 0. The hold stands in for the
* 0 before the first 1, which runs at the low level. The level steps to the high one at the next
* bit edge, so the last 0 follows a whole high-level bit.
Benvelope envelope 0 V = {low} * u(time - 10u) * (1 - exp(-(time - 10u) / 1.15u))
+ + {rise} * u(time - 20u) * (1 - exp(-(time - 20u) / 1.15u))
+ - {high} * u(time - 30u) * (1 - exp(-(time - 30u) / 1.15u))
Bcarrier carrier 0 V = cos(2 * pi * 20k * time + {phase} * pi / 180 - (pi / 2) * floor(4 * 5e6 * time))
Bsource_p source_p 0 V = v(cm_src) + 0.5 * 1.375 * v(envelope) * v(carrier)
Bsource_n source_n 0 V = v(cm_src) - 0.5 * 1.375 * v(envelope) * v(carrier)
Rsource_p source_p inp 150k
Rsource_n source_n inn 150k

* control: dump held for 9 us after reset, then 0.5 to 2.5 us after every bit edge
Vdump_ctl dump_drive 0 pwl(0 {vdd} 9u {vdd} 9.001u 0
+ 10.5u 0 10.501u {vdd} 12.5u {vdd} 12.501u 0
+ 20.5u 0 20.501u {vdd} 22.5u {vdd} 22.501u 0
+ 30.5u 0 30.501u {vdd} 32.5u {vdd} 32.501u 0)
Rdump_ctl dump_drive dump 1k
Vbitclk bitclk_drive 0 pulse(0 {vdd} 10u 1n 1n 5u 10u)
Rbitclk bitclk_drive bitclk 1k

Xdet vdd_det 0 pd inp inn ibias ithr vdump dump vint jamrel_detector
Xcmp vdd 0 pd bitclk vint vdump q jamrel_comparator
* one standard-cell input on q
Cq q 0 3f

.tran 5n 40.5u
.save v(vint) v(vdump) v(q)

.control
set num_threads=1
* device bypass: margins within 0.25 mV at ss_cold and ff_hot, in a quarter less CPU
option bypass=1
run
let vcap = v(vint) - v(vdump)

* integrator just before each worst decision, and the decisions themselves
let vone = -10
let vzero = -10
let qone = -10
let qzero = -10
meas tran vone find vcap at=19.998u
meas tran vzero find vcap at=39.998u
meas tran qone find v(q) at=20.5u
meas tran qzero find v(q) at=40.5u

if vone < -5 or vzero < -5 or qone < -5 or qzero < -5
  echo "error: a measurement of the detector margin bench did not run"
else
  let errors = 0
  if qone < 0.8
    let errors = errors + 1
  end
  if qzero > 0.8
    let errors = errors + 1
  end
  let one_after_zero_low_mv = vone * 1000
  let zero_after_one_high_mv = vzero * 1000
  let zero_margin_high_mv = -zero_after_one_high_mv
  echo "one_after_zero_low_mv = $&one_after_zero_low_mv"
  echo "zero_after_one_high_mv = $&zero_after_one_high_mv"
  echo "zero_margin_high_mv = $&zero_margin_high_mv"
  echo "bit_errors = $&errors"
end
.endc

.end
