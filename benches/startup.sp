* startup: bias start-up from all nodes at zero, after an enable edge and after a supply ramp

* enable case: supply up, pd falls at 2 us
vdda vdda 0 {vdd}
vpda pda 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rpda pda pdina 1k
xbiasa vdda 0 pdina ib1a ib2a ibda ithra vcma vdumpa jamrel_bias

* ramp case: pd low, supply rises over 10 us
vddb vddb 0 pwl(0 0 10u {vdd})
vpdb pdb 0 0
rpdb pdb pdinb 1k
xbiasb vddb 0 pdinb ib1b ib2b ibdb ithrb vcmb vdumpb jamrel_bias

* The blocks the bias feeds, with clocks held: ph0 on, dump on, the comparator's clock, flush
* and gear low. Every pin is fed through 1 kOhm from its level, the inputs through 5 kOhm.
vsa ib1a ib1sa 0
xfiltera vdda 0 pdina ina inb s2pa s2na higha lowa lowa lowa lowa lowa ib1sa ib2a vcma vcma jamrel_filter
xdeta vdda 0 pdina s2pa s2na ibda ithra vdumpa higha vinta jamrel_detector
xcmpa vdda 0 pdina lowa vinta vdumpa qa jamrel_comparator
rhigha vdda higha 1k
rlowa lowa 0 1k
vsrca srca 0 0.9
rina srca ina 5k
rinb srca inb 5k

vsb ib1b ib1sb 0
xfilterb vddb 0 pdinb inc ind s2pb s2nb highb lowb lowb lowb lowb lowb ib1sb ib2b vcmb vcmb jamrel_filter
xdetb vddb 0 pdinb s2pb s2nb ibdb ithrb vdumpb highb vintb jamrel_detector
xcmpb vddb 0 pdinb lowb vintb vdumpb qb jamrel_comparator
rhighb vddb highb 1k
rlowb lowb 0 1k
vsrcb srcb 0 0.9
rinc srcb inc 5k
rind srcb ind 5k

.control
set num_threads=1
save i(vsa) i(vsb) v(vcma) v(vdumpa) v(vcmb) v(vdumpb)
tran 10n 20u uic

* final values over the last microsecond
meas tran ifa avg i(vsa) from=19u to=20u
meas tran ifb avg i(vsb) from=19u to=20u
meas tran vcm_v avg v(vcma) from=19u to=20u
meas tran vdump_v avg v(vdumpa) from=19u to=20u
meas tran vcm_peak max v(vcma) from=2u to=20u

* a core that never starts has not settled within the record
let enable_us = 18
let ramp_us = 10
if ifa > 1e-7
  let deva = abs(i(vsa)/ifa - 1)
  meas tran ta when deva=0.05 cross=last
  let enable_us = (ta - 2u)*1e6
end
if ifb > 1e-7
  let devb = abs(i(vsb)/ifb - 1)
  meas tran tb when devb=0.05 cross=last
  let ramp_us = (tb - 10u)*1e6
end
if ramp_us < 0
  let ramp_us = 0
end
let settle = max(enable_us, ramp_us)
let ib_ua = ifa*1e6
echo "ib_ua = $&ib_ua"
echo "vcm_v = $&vcm_v"
echo "vcm_peak_v = $&vcm_peak"
echo "vdump_v = $&vdump_v"
echo "enable_settle_us = $&enable_us"
echo "ramp_settle_us = $&ramp_us"
echo "settle_us = $&settle"
.endc
.end
