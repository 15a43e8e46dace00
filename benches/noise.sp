* noise: input-referred noise of filter stage 1 at 5 MHz
* The figure is an estimate from .noise with the mixer frozen in one phase, because
* ngspice has no periodic noise analysis. It leaves out the noise of the bench's two
* 5 kOhm source resistors, which ngspice lists as their own contributions. They are
* res_high_po, so their listed noise also shows that the poly model is noisy; the
* stage's own resistors are renamed once it is extracted.
.param incm=0.9
.options sparse

vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd ib1 ib2 ibd ithr vcm vdump jamrel_bias

* mixer frozen: ph0 held on, the other phases off
vph0 ph0s 0 {vdd}
vph1 ph1s 0 0
vph2 ph2s 0 0
vph3 ph3s 0 0
rph0 ph0s ph0 1k
rph1 ph1s ph1 1k
rph2 ph2s ph2 1k
rph3 ph3s ph3 1k

* differential input through 5 kOhm per side
vcmin srcn 0 {incm}
vin srcp srcn dc 0 ac 1
xsrcp srcp in1p 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xsrcn srcn in1n 0 sky130_fd_pr__res_high_po w=1.41 l=20.5

* the filters' servo in its slow setting, as after the hold; no flush
vgear gear 0 {vdd}
vflush flush 0 0
xfilter vdd 0 pd in1p in1n o2p o2n ph0 ph1 ph2 ph3 flush gear ib1 ib2 vcm vcm jamrel_filter

* the detector as stage 2's load, dump held on, where it loads stage 2 most
vdump_ctrl dump_ctrl 0 {vdd}
xdetector vdd 0 pd o2p o2n ibd ithr vdump dump_ctrl vint jamrel_detector

* wire loads between blocks, as in the top netlist
cph0 ph0 0 13f
cph1 ph1 0 13f
cph2 ph2 0 13f
cph3 ph3 0 13f
cs2p o2p 0 4f
cs2n o2n 0 4f
cvcm vcm 0 20f

.control
set num_threads=1
noise v(xfilter.s1p,xfilter.s1n) vin lin 1 5meg 5meg 1
setplot noise1
let gain = onoise_spectrum/inoise_spectrum
let source_p = sqrt(onoise_r.xsrcp.rbody^2 + onoise_r.xsrcp.rhead^2)
let source_n = sqrt(onoise_r.xsrcn.rbody^2 + onoise_r.xsrcn.rhead^2)
let source_nv_rthz = 1e9*sqrt(source_p^2 + source_n^2)/gain
let vn_total_nv_rthz = 1e9*inoise_spectrum
let vn_nv_rthz = 1e9*sqrt(inoise_spectrum^2 - (source_nv_rthz/1e9)^2)
echo "vn_total_nv_rthz = $&vn_total_nv_rthz"
echo "source_nv_rthz = $&source_nv_rthz"

* 10 kOhm of poly makes 12.9 nV/rtHz at 27 C
if source_nv_rthz < 10
  echo "error: the poly source resistors show too little noise"
else
  echo "vn_nv_rthz = $&vn_nv_rthz"
end
print all > noise_terms.txt
.endc
.end
