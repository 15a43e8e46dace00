jamrel comparator offset: slow differential ramp up and down at the vdump level

* supplies
Vdd vdd 0 {vdd}
* pd held for the first 0.3 us gives the latch a defined start and is the bias cell's enable edge
Vpd pd 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0)

* bias cell: vdump is the comparator's vinn, its other outputs into resistor loads
Xbias vdd 0 pd ib1 ib2 ibd ithr vcm vinn jamrel_bias
Rib1 ib1 0 500k
Rib2 ib2 0 500k
Ribd ibd 0 500k
Rithr ithr 0 500k
* wire loads as in the top netlist
Cwire_vdump vinn 0 15f
Cwire_vint vinp 0 5f

* Ramp behind 100 kOhm onto the 2.9 pF integration capacitor, the source impedance of vint,
* 0.75 mV per decision, fine enough against a sigma near 2 mV and short enough in CPU.
* We read the decision input from the nodes themselves, so the RC lag drops out.
Eramp ramp_src vinn ramp 0 1
Vramp ramp 0 pwl(0 -12m 4u -12m 7.2u 12m 7.7u 12m 10.9u -12m 11.4u -12m)
Rramp ramp_src vinp 100k
Cint vinp vinn 2.9p

* 10 MHz clock through 1 kOhm with 1 ns edges, from 3.5 us once the bias has settled
Vclk clk_src 0 pulse(0 {vdd} 3.5u 1n 1n 49n 100n)
Rclk clk_src clk 1k

Xcmp vdd 0 pd clk vinp vinn q jamrel_comparator
* one standard-cell input on q
Cq q 0 3f

.tran 50n 11.4u
.save v(q) v(vinp) v(vinn)

.control
set num_threads=1
run

let tup = -1
let tdown = -1
meas tran tup when v(q)=0.8 rise=1 from=4u to=7.7u
meas tran tdown when v(q)=0.8 fall=1 from=7.7u to=11.4u

* a decision shows on q a few ns after the clock edge that made it
let edgeup = 3.5u + floor((tup - 3.5u) / 100n) * 100n
let edgedown = 3.5u + floor((tdown - 3.5u) / 100n) * 100n
let vd = v(vinp) - v(vinn)
let up = -1
let down = -1
meas tran up find vd at=$&edgeup
meas tran down find vd at=$&edgedown

if tup < 0 or tdown < 0 or up < -0.5 or down < -0.5
  echo "error: a decision or its input was not found"
else
  let up_mv = up * 1000
  let down_mv = down * 1000
  let offset_mv = (up_mv + down_mv) / 2
  echo "up_mv = $&up_mv"
  echo "down_mv = $&down_mv"
  echo "offset_mv = $&offset_mv"
end
.endc

.end
