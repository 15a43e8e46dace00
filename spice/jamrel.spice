* jamrel: the macro, its blocks and the wiring between them

* The analog blocks, the power gate and their wiring. The chain bench runs the logic
* in co-simulation and connects it to these ports in place of jamrel_ctrl.
.subckt jamrel_core vdd vss inp inn clk bitclk pd dout valid
+ vdd_logic clk_logic rst_logic cmp dump_logic flush_logic gear_logic dout_logic valid_logic

xbias vdd vss pd ib1 ib2 ibd ithr vcm vdump jamrel_bias
xclkgen vdd vss pd clk ph0 ph1 ph2 ph3 clk_logic rst_logic jamrel_clkgen
xfilter vdd vss pd inp inn s2p s2n ph0 ph1 ph2 ph3 flush gear ib1 ib2 vcm vcm jamrel_filter
xdetector vdd vss pd s2p s2n ibd ithr vdump dump vint jamrel_detector
xcomparator vdd vss pd bitclk vint vdump cmp jamrel_comparator
xpgate vdd vss pd rst_logic vdd_logic dump_logic dump flush_logic flush gear_logic gear
+ dout_logic dout valid_logic valid jamrel_pgate

* wire loads between blocks, estimated until the macro is drawn
* phase lines: clkgen to the filter, about 70 um of met2 each
cph0 ph0 vss 13f
cph1 ph1 vss 13f
cph2 ph2 vss 13f
cph3 ph3 vss 13f
* filter output to the detector, a short stub that counts against the 50 fF node budget
cs2p s2p vss 4f
cs2n s2n vss 4f
* bias lines
cib1 ib1 vss 10f
cib2 ib2 vss 10f
cibd ibd vss 10f
cithr ithr vss 10f
cvcm vcm vss 20f
cvdump vdump vss 15f
* slicer and logic
cvint vint vss 5f
ccmp cmp vss 10f
cclk_logic clk_logic vss 15f
crst_logic rst_logic vss 15f
cdump dump vss 10f
* flush and gear run to both stages, about 250 um of met2 each
cflush flush vss 40f
cgear gear vss 40f
cdout dout vss 5f
cvalid valid vss 5f

.ends jamrel_core

.subckt jamrel vdd vss inp inn clk bitclk pd dout valid
xcore vdd vss inp inn clk bitclk pd dout valid
+ vdd_logic clk_logic rst_logic cmp dump_logic flush_logic gear_logic dout_logic valid_logic jamrel_core
xctrl vdd_logic vss clk_logic rst_logic bitclk cmp dump_logic flush_logic gear_logic dout_logic valid_logic
+ jamrel_ctrl
.ends jamrel
