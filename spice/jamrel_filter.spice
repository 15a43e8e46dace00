* jamrel_filter: both N-path stages, the wiring between them and the four phase lines

.subckt jamrel_filter vdd vss pd inp inn outp outn ph0 ph1 ph2 ph3 flush gear ib1 ib2 vcm1 vcm2

* Each stage has its own vcm pin, so a bench can drive stage 2's common-mode reference alone.
xstage1 vdd vss pd inp inn s1p s1n ph0 ph1 ph2 ph3 flush gear ib1 vcm1 jamrel_stage
xstage2 vdd vss pd s1p s1n outp outn ph0 ph1 ph2 ph3 flush gear ib2 vcm2 jamrel_stage

.ends jamrel_filter
