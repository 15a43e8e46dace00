* chain: the whole macro from power-down, enable at 1 us, 1011 at 2 mV peak on 5.02 MHz from 11 us
.include ../spice/jamrel.spice
.param carrier=5.02e6 phase=37 amplitude=1m incm=0.9

* jamrel_ctrl in co-simulation
* The synthesised gate netlist runs in Icarus. Each input loads its net with the Liberty pin
* capacitance at tt of the cells it feeds (clk: 15 flop clocks, rst: clkinv_1, bitclk: a flop's D,
* cmp: a mux2 input). Each bridge has one threshold at half the supply, because a band between
* two thresholds reports an unknown on every edge, which Icarus counts as an edge of its own.
* Each output reaches the analog side through a kit buf_1 on the logic's supply, as transistors.
.subckt jamrel_ctrl_cosim vdd vss clk rst bitclk cmp dump flush gear dout valid
cpin_clk clk vss 26.8f
cpin_rst rst vss 3.1f
cpin_bitclk bitclk vss 2.0f
cpin_cmp cmp vss 1.9f
asample [clk rst bitclk cmp] [clk_d rst_d bitclk_d cmp_d] threshold
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2}
alogic [clk_d rst_d bitclk_d cmp_d] [dump_d flush_d gear_d dout_d valid_d] null logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/jamrel_ctrl.vvp"]
adrive [dump_d flush_d gear_d dout_d valid_d] [dump_in flush_in gear_in dout_in valid_in] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
xbuf_dump dump_in vss vss vdd vdd dump sky130_fd_sc_hd__buf_1
xbuf_flush flush_in vss vss vdd vdd flush sky130_fd_sc_hd__buf_1
xbuf_gear gear_in vss vss vdd vdd gear sky130_fd_sc_hd__buf_1
xbuf_dout dout_in vss vss vdd vdd dout sky130_fd_sc_hd__buf_1
xbuf_valid valid_in vss vss vdd vdd valid sky130_fd_sc_hd__buf_1
.ends jamrel_ctrl_cosim

vdd vdd 0 {vdd}

* enable edge at 1 us, on a bitclk rise and 25 ns into a high clk phase
vpd pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd pdsrc pd 1k
vclk clksrc 0 pulse(0 {vdd} 975n 1n 1n 49n 100n)
rclk clksrc clk 1k
vbit bitsrc 0 pulse(0 {vdd} 1u 2n 2n 4.998u 10u)
rbit bitsrc bitclk 1k

* OOK input: bits 1011 from 11 us, 1 mV per side, through 5 kOhm per side
venv envelope 0 pwl(0 0 11u 0 11.02u 1 21u 1 21.02u 0 31u 0 31.02u 1 51u 1 51.02u 0)
bsrcp srcp 0 v = {incm} + {amplitude}*v(envelope)*sin(2*pi*{carrier}*time + {phase}*pi/180)
bsrcn srcn 0 v = {incm} - {amplitude}*v(envelope)*sin(2*pi*{carrier}*time + {phase}*pi/180)
rsrcp srcp inp 5k
rsrcn srcn inn 5k

xdut vdd 0 inp inn clk bitclk pd dout valid
+ vdd_logic clk_logic rst_logic cmp dump_logic flush_logic gear_logic dout_logic valid_logic jamrel_core
xctrl vdd_logic 0 clk_logic rst_logic bitclk cmp dump_logic flush_logic gear_logic dout_logic valid_logic
+ jamrel_ctrl_cosim

* the node's logic that reads the outputs
cdout dout 0 5f
cvalid valid 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(dout) v(valid) v(xdut.vint) v(xdut.vdump) v(xdut.dump) v(xdut.flush) v(xdut.ph0) i(vdd)
* Trapezoidal at reltol 1e-3 with steps of up to 50 ns took a third less CPU than Gear with
* 10 ns steps over the first 14 us, and kept the integrator within 0.1 mV of it. Device bypass
* skips a transistor whose terminal voltages have not moved since its last evaluation. It cut the
* run at tt by a sixth and moved the integrator at the four decisions by 1 to 5 mV (2%). The
* logic runs in Icarus here, so no flop of the kit's cells depends on it.
option reltol=1e-3 method=trap bypass=1
tran 10n 52.5u 0 50n
wrdata chain.dat v(dout) v(valid) v(xdut.vint) v(xdut.vdump) v(xdut.dump) v(xdut.flush) v(xdut.ph0)
+ i(vdd)
.endc
.end
