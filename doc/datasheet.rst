jamrel datasheet
================

jamrel is the IF filter and slicer of a wake-up receiver, a hard macro on SKY130 for one supply
of 1.62 to 1.98 V at 0 to 85 C. The upstream mixer hands it a 5 MHz on-off keyed signal at
100 kb/s. Two N-path filter stages, clocked at exactly 5 MHz from the 10 MHz bench clock, pass
the carrier and reject a tone 2 MHz away with nothing off chip. A squarer, an integrate-and-dump
stage and a clocked comparator then turn each 10 us symbol into one bit on dout. When pd is
high the macro draws a few nA and its clocks stop.

.. code-block:: text

   inp/inn --> [ stage 1 ] --> [ stage 2 ] --> [ detector ] --> [ comparator ] --> [ ctrl ] --> dout, valid
                N-path,         N-path,        squarer,         StrongARM,         gates on a
                1.6 pF x2       1.6 pF x2      integrate, dump  on bitclk          switched supply

Each stage is a pseudo-differential common-source amplifier with degeneration and PMOS loads,
whose high output resistance drives a passive mixer on two floating MIM capacitors of 1.6 pF.
The mixer is cross-coupled: C0 takes outp at ph0 and outn at ph2 on one plate and outn at ph0
and outp at ph2 on the other, and C1 does the same with ph1 and ph3. The capacitors hold the
carrier's quadrature samples, so the output is a band-pass around the switching frequency
whatever the carrier's phase, and a differential input at DC or at 10 MHz puts opposite charges
on the same plate, so both are rejected. A switch across each capacitor closes on flush, which
the logic raises for the first 200 ns of every dump, so every symbol starts with empty filters.

Each stage holds its output common mode near vcm (about 0.55 V) with two loops. A fast loop
drives a quarter of the load current from an error amplifier on the outputs' midpoint, and a
servo trims the input devices' gate bias through an integrator. The servo runs fast through
the hold after the enable edge and is slowed by the logic's gear output about 7.8 us after it,
before the first counted bit edge. A constant-gm bias cell feeds every block and makes vcm from
a PTAT current and a PNP's VBE, and a clock generator makes the four 25% phases with a
non-overlap gap of about 2.8 ns. The control logic (jamrel_ctrl) is synthesised into
sky130_fd_sc_hd cells and runs from a supply that a header switches off in power-down.

Using jamrel
------------

Drive pd high to power down. Its falling edge is the enable edge. Feed the mixer's output to
inp and inn (they are AC-coupled on chip, so the upstream common mode is free), run clk at
10 MHz and bitclk at 100 kHz with its rising edge on the symbol boundary. The first symbol
counted is the one that starts at the first bitclk rise about 9.6 us or more after the enable
edge (the logic's reset release and its 45 cycles of hold and arming at 5 MHz).
dout then carries one bit per symbol, updated about 0.5 us after each bitclk rise, and valid
rises with the first bit that was integrated wholly after the enable edge. A bitclk rise on the
enable edge itself is never counted.

.. list-table:: Ports
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, one supply for the analog blocks and, through the header, the logic
   * - inp, inn
     - analog in
     - 5 MHz OOK from the mixer, AC-coupled on chip; 2 mV peak differential decodes
   * - clk
     - in
     - 10 MHz bench clock, CMOS levels, 45 to 55% duty
   * - bitclk
     - in
     - 100 kHz bit clock; its rising edge is the symbol boundary
   * - pd
     - in
     - power-down, active high; its falling edge is the enable edge
   * - dout
     - out
     - the decided bit, low in power-down
   * - valid
     - out
     - high once dout holds a bit integrated wholly after the enable edge, low in power-down

Timing from the enable edge
---------------------------

The times below are for the chain bench's sequence at tt (enable edge on a bitclk rise, 25 ns
into a high clk phase). They follow from the clock generator's and the logic's counts. The first
rise of flush and the release of dump were measured in the chain bench at every corner (10.58
and 12.58 us).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Time after the enable edge
     - Event
   * - 0.1 to 0.2 us
     - the enable is taken on two falling edges of clk, the phases and the 5 MHz logic clock
       start
   * - about 0.6 us
     - the logic's reset is released, on the third rising edge of the logic clock (0.55 to
       0.65 us in the model over the logic bench's enable phases)
   * - below 1.2 us
     - the bias cell is up (bias_startup, 0.42 to 1.11 us over the corners)
   * - about 7.8 us
     - gear rises and slows the filters' servo (36 cycles of the logic clock after reset)
   * - until about 9.6 us
     - ctrl holds dump and ignores bit edges (43 cycles and two arming cycles at 5 MHz)
   * - 10 us
     - first counted bitclk rise; dump stays high for 10 more cycles
   * - 10.58 us
     - flush is high for one cycle of the logic clock and empties both filters
   * - 12.58 us
     - dump falls, and the first bit integrates
   * - 20 us, then every 10 us
     - decision; dout and valid rise about 0.5 us later with the first bit

Characteristics
---------------

The figures come from three kinds of run. Schematic means the block's transistor schematic with
estimated wire loads. Extracted means Magic's capacitance extraction of the drawn jamrel_filter
(both stages) with its transistor fingers merged, inside a bench whose other blocks are
schematic. Model means the real-number model described below. The corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, 0 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C, low). Min, typ
and max are over the corners that the row is held at, typ being tt. A dash means the row is held
at one corner only.

Unless the run column says otherwise, a figure comes from CI's run of `signoff run` on a clean
clone (one run of each bench at each corner, one thread a run, fixed seeds). The run and commit
of each CI figure are given in the README.

.. list-table::
   :header-rows: 1
   :widths: 34 12 9 9 9 12 15

   * - Figure
     - Limit
     - Min
     - Typ
     - Max
     - Source
     - Run
   * - Active supply power, whole macro with ctrl in transistors, while decoding (uW)
     - at most 80, tt
     - \-
     - 74.7
     - \-
     - extracted
     - power bench
   * - Power-down supply current at ff_hot (nA)
     - at most 200
     - \-
     - \-
     - 2.15
     - extracted
     - powerdown bench
   * - Wrong bits of 1011 at 2 mV peak, enable 10 us before, 37 degrees (bits)
     - 0
     - 0
     - 0
     - 0
     - extracted
     - chain bench
   * - Worst integrator margin of that decode (mV)
     - not a row
     - 85.6 (ss_cold)
     - 136.7
     - 136.7 (tt, ff_hot)
     - extracted
     - chain bench
   * - Enable edge to the first rise of flush (us)
     - 10.3 to 10.8 (own row)
     - 10.582
     - 10.584
     - 10.587
     - extracted
     - chain bench
   * - Enable edge to the first fall of dump (us)
     - 12.3 to 12.8 (own row)
     - 12.582
     - 12.583
     - 12.585
     - extracted
     - chain bench
   * - Rejection of a tone 2 MHz above the centre, stage-2 output, whole macro (dB)
     - at least 30; stretch 40
     - 36.0 (ff_hot)
     - 39.0
     - 41.8 (ss_cold)
     - extracted
     - rejection bench
   * - Rejection, jamrel_filter alone (dB)
     - at least 30
     - 36.9
     - 39.8
     - 42.2
     - extracted
     - filter bench
   * - Tone at 10.00 MHz against the in-band tone, jamrel_filter alone (dB)
     - at least 40 (own row)
     - 57.1
     - 60.9
     - 60.9
     - extracted
     - filter bench
   * - In-band gain of both stages, jamrel_filter alone (dB)
     - not a row
     - 30.77 (ff_hot)
     - 31.87
     - 31.87 (tt)
     - extracted
     - filter bench
   * - Output at exactly 5.000 MHz with no input, referred to the input (mV)
     - at most 0.1 (own row)
     - 0.0029
     - 0.0048
     - 0.0093
     - extracted
     - filter bench
   * - Comparator offset, sigma of 30 samples (mV)
     - at most 5
     - 2.36
     - 2.40
     - 2.40
     - schematic
     - comparator bench
   * - Worst phase margin of the four common-mode loops, both servo gears (degrees)
     - at least 45
     - 68.0 (ff_hot)
     - 71.5
     - 71.5 (tt)
     - extracted
     - cmfb bench
   * - Worst loop phase margin over 30 mismatch seeds (degrees)
     - at least 45 (own row)
     - 58.1 (ff_hot)
     - 61.0
     - 61.0 (tt)
     - extracted
     - cmfb bench
   * - Stage-2 output common mode at 3 sigma over 30 seeds (mV)
     - within 50 (own row)
     - -30.4 (ff_hot)
     - -28.1 to +23.3
     - +24.0 (ff_hot)
     - extracted
     - cmfb bench
   * - Offset of the squarer's gates from their levels during the first symbol, worst of 30
       seeds (mV)
     - at most 30 (own row)
     - 6.0 (ff_hot)
     - 43.8, unmet
     - 1107.6 (ss_cold), unmet
     - extracted
     - first_symbol bench
   * - vcm (mV)
     - 510 to 590 (own row)
     - 544.1
     - 551.6
     - 558.2
     - schematic
     - stage bench
   * - Switch Ron at the top of the output swing (kOhm)
     - at most 3 (own row)
     - 0.48
     - 0.64
     - 1.54
     - schematic
     - stage bench
   * - Bias start-up (us)
     - at most 3
     - 0.42
     - 0.56
     - 1.11
     - schematic
     - startup bench
   * - Input-referred noise at 5 MHz, an estimate from .noise with ph0 held on (nV/rtHz)
     - stretch, at most 30
     - \-
     - 37.1, unmet
     - \-
     - extracted
     - noise bench
   * - Capacitance on a stage-1 output besides the mixer (fF)
     - at most 50 (own row)
     - 105.4, unmet
     - 106.2, unmet
     - 107.7, unmet
     - extracted
     - nodecap bench
   * - Model's in-band gain against the extracted filter's, at tt (dB)
     - at most 1.5
     - \-
     - 0.162
     - \-
     - model and extracted
     - model bench
   * - Model's wrong bits of 1011 at 2 mV peak (bits)
     - 0 (own row)
     - 0
     - 0
     - 0
     - model
     - model bench
   * - Model's worst integrator margin (mV)
     - at least 50 (own row)
     - 92.2 (ss_cold)
     - 148.2
     - 148.2 (tt)
     - model
     - model bench
   * - Logic bench failures (checks)
     - 0
     - \-
     - 0
     - \-
     - RTL and model
     - logic bench
   * - Unknown outputs after reset (samples)
     - 0
     - \-
     - 0
     - \-
     - RTL and gates in Icarus
     - logic bench
   * - Route violations of jamrel_ctrl after the stock flow
     - 0
     - \-
     - 0
     - \-
     - layout of the logic
     - flow bench
   * - Worst setup slack, slow and fast Liberty, 5% derate (ns)
     - at least 0
     - 19.397 (slow)
     - \-
     - 19.814 (fast)
     - layout of the logic
     - flow bench
   * - Worst hold slack, slow and fast Liberty, 5% derate (ns)
     - at least 0
     - 0.195 (fast)
     - \-
     - 0.524 (slow)
     - layout of the logic
     - flow bench

The chain bench's decode at tt, with the extracted filter, is below: the input's envelope, the
integrator against vdump, and dout and valid, from a `signoff sim` run of the chain bench at tt
on this tree's circuits, the run that `make chain` makes (its margins equal CI's). Each 1 ends its symbol 210 to 287 mV above vdump and the 0 ends 137 mV
below it; the decisions are at the dotted lines.

.. image:: jamrel_decode.png
   :alt: decode of 1011 at tt

Common-mode loops
-----------------

Each loop is broken at one point, where a low impedance drives a high one, and measured by
double injection with the other loop closed, with ph0 and ph2 held on together (cmfb bench).
Each cell gives the unity-gain frequency and the phase margin in degrees, first in the fast
gear (through the hold) and then in the slow gear (while decoding). The locked corners come
from CI's run, the others from `make crossed`, both on the extracted filter. Over 30 seeds at
each locked corner the worst margin of any loop is 58.1 degrees (stage 1's fast loop at
ff_hot).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Stage 1 fast loop
     - Stage 1 servo
     - Stage 2 fast loop
     - Stage 2 servo
   * - tt
     - 4.63 MHz, 75.5; 4.45 MHz, 81.0
     - 289 kHz, 71.5; 130 kHz, 87.6
     - 3.40 MHz, 94.4; 2.62 MHz, 94.4
     - 267 kHz, 76.1; 123 kHz, 88.4
   * - ss_cold
     - 3.68 MHz, 81.2; 3.48 MHz, 87.0
     - 217 kHz, 71.2; 103 kHz, 86.0
     - 2.57 MHz, 94.5; 1.88 MHz, 94.0
     - 200 kHz, 76.4; 97 kHz, 87.1
   * - ff_hot
     - 5.76 MHz, 68.0; 5.63 MHz, 73.8
     - 407 kHz, 70.5; 170 kHz, 89.0
     - 4.66 MHz, 93.0; 3.78 MHz, 95.3
     - 376 kHz, 74.5; 162 kHz, 89.8
   * - ss, 1.62 V, 85 C, R and C high
     - 3.98 MHz, 72.8; 3.77 MHz, 80.8
     - 263 kHz, 69.6; 109 kHz, 87.7
     - 3.17 MHz, 97.2; 2.37 MHz, 96.2
     - 241 kHz, 75.5; 102 kHz, 89.0
   * - ff, 1.62 V, 85 C, R and C low
     - 5.18 MHz, 70.4; 5.01 MHz, 77.2
     - 387 kHz, 69.3; 172 kHz, 87.3
     - 4.17 MHz, 94.5; 3.22 MHz, 95.2
     - 358 kHz, 73.3; 162 kHz, 88.3
   * - ff, 1.98 V, 0 C, R and C low
     - 5.60 MHz, 75.4; 5.44 MHz, 79.5
     - 344 kHz, 72.5; 163 kHz, 87.7
     - 4.06 MHz, 92.5; 3.29 MHz, 93.4
     - 320 kHz, 76.3; 154 kHz, 88.3
   * - tt, R and C high
     - 4.06 MHz, 77.4; 3.90 MHz, 82.7
     - 229 kHz, 72.2; 102 kHz, 87.8
     - 2.91 MHz, 95.4; 2.23 MHz, 95.0
     - 211 kHz, 77.2; 96 kHz, 88.7
   * - tt, R and C low
     - 5.42 MHz, 73.1; 5.23 MHz, 78.8
     - 375 kHz, 70.8; 171 kHz, 87.4
     - 4.10 MHz, 93.2; 3.17 MHz, 93.8
     - 348 kHz, 75.0; 161 kHz, 88.2

Real-number model
-----------------

model/ holds a real-number SystemVerilog model of the whole chain, which Icarus runs in about
20 s for 60 us of signal. It contains jamrel_ctrl's own RTL. Each analog block is a few lines of
equations:

* Each filter stage is a transconductance Gm into its output node (Rout beside Cp) and two
  floating capacitors. C0 is connected while ph0 or ph2 is high and C1 while ph1 or ph3 is
  high, each through the series resistance Rsw of that phase's two switches and with the
  opposite polarity in ph2 and ph3. While flush is high each capacitor is shorted through
  Rflush. Node and connected capacitor are solved by backward Euler at a 0.25 ns step. Stage
  2's node has a second Rout and Cp for while the detector dumps, because the detector's
  gate-restore paths load it then, and both stages have a third set for the hold, while gear
  is low and the servo runs fast.
* The clock generator is gate for gate the transistor block's logic, with the non-overlap gap
  as a delay, so the clock's duty shapes the phases as it does in silicon.
* The detector's squarer is a table of its net current into the integrator against the voltage
  at its pins, and the integrator is a capacitor that dump clears.
* The comparator decides vint above its offset at each bitclk rise.

The model bench (`signoff sim signoff/jamrel.toml model`) takes every parameter from block runs
at the corner, on the same netlists as the other benches: AC runs of the extracted filter with
its phases held (each output's impedance with every capacitor open and with each phase closed
in turn, and the gains from the source), once in each of the three settings (integrating,
dumping, and the hold with gear low), the flush switches' resistance, a transient of the clock
generator driving the extracted filter's phase lines, a DC sweep of the squarer with its gates
driven through their measured coupling ratios, the integrator's slope under the squarer's
zero-input current, and a slow ramp across the comparator. None of them is the in-band gain on
which the model is then judged. The values at tt, differential, are (model/typical, which CI
compares with its own model bench's output):

.. list-table:: Model parameters at tt (model bench)
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Stage 1
     - Stage 2
   * - Gm, source or stage 1 to short-circuit current, and in the hold (uS)
     - 29.82, 29.78
     - 30.23, 30.18
   * - Rout while integrating, dumping and in the hold (kOhm)
     - 365.5, 365.6, 365.6
     - 367.2, 278.3, 278.3
   * - Cp while integrating, dumping and in the hold (fF)
     - 54.8, 54.8, 54.8
     - 52.5, 71.9, 71.9
   * - Rsw of each phase (Ohm)
     - 957.3 to 957.7
     - 957.3 to 957.7
   * - C0 and C1 (pF)
     - 1.707, 1.709
     - 1.707, 1.709
   * - Rflush (kOhm)
     - 3.47
     - 3.47

Per side, Rout is half and Cp twice the differential value, so stage 1's output node carries
about 110 fF besides the mixer, as the nodecap bench finds (106 fF at tt). The gap between
phases is 2.80 ns. The squarer draws 60.1 nA out of the integrator with no input and gives up
to 416 nA, the integrator holds 3.006 pF, and the comparator's offset is below the ramp's
0.25 mV step (-0.125 mV).

The model's in-band gain at 5.02 MHz is 30.819 dB against 30.981 dB for the extracted filter at
tt, 0.162 dB apart (row model_agreement, at most 1.5 dB). Both runs hold the detector in dump,
raise gear before the window that they read, and drive the phases at the measured gap. The
model decodes the chain bench's 1011 with its 1s 276, 222 and 256 mV above vdump and its 0
148 mV below, where the transistor chain gives 287, 210 and 239 mV and 137 mV.

What the model leaves out: device noise, mismatch, clock feedthrough and charge injection, the
bias cell's start-up and the common-mode loops (it is differential only), the stages'
nonlinearity, and any frequency dependence of Gm and Rout away from the carrier.

Records
-------

Sweeps too long for CI run on the model at tt (`make records`, which runs the model bench at tt
for its parameters and then model/records.py). Each decode case sends 10110010 at 100 kb/s from
10 us after the enable edge and counts wrong bits, and its margin is the worst distance of the
integrator from vdump, on the right side, just before a decision. These are the model's figures,
not the transistors'.

.. list-table:: Decode records, model at tt (make records)
   :header-rows: 1
   :widths: 34 33 33

   * - Sweep
     - Result
     - Worst margin
   * - Input level, 0.2 to 20 mV peak, 37 degrees
     - every level from 1.2 mV up decodes; the first error is at 1.0 mV (all four 1s read as 0)
     - 33.5 mV at 1.2 mV; 148.2 mV from 2 mV up (the 0)
   * - Carrier phase, 0 to 350 degrees in 10 degree steps, 2 mV
     - no wrong bit in 36 runs
     - 148.2 mV
   * - Carrier offset from 5 MHz, -50 to +50 kHz in 10 kHz steps, 2 mV
     - no wrong bit in 11 runs
     - 148.2 mV
   * - Clock duty 45%, 50% and 55%, 2 mV
     - no wrong bit
     - 148.2 mV

From 2 mV up the worst margin in all of these is a 0, set by the squarer's zero-input current
over the symbol, which phase, offset, duty and level hardly move. flush empties the filters at
every dump, so a 1 leaves no tail in the next symbol: at 20 mV the 0 after a 1 keeps 148.2 mV,
where the four-path filter without flush kept 16.9 mV. The 1s are further from the threshold
at 2 mV, so the input can fall to 1.2 mV before they fail. The model stops at 20 mV, and
levels up to 200 mV and the transistors' recovery from clipping within the dump are not
covered yet.

.. image:: jamrel_sensitivity.png
   :alt: decode margin against input level

The filter's response from 1 to 10 MHz, from the model at tt with the detector held in dump
and the phases at the measured gap, peaks at 31.46 dB at 4.92 MHz. The output node's Cp pulls
each stage's centre below the clock, and the carrier at 5.02 MHz sits 0.6 dB below the peak.
Transient runs of the extracted filter, made by the same target with the same phases, are set
beside it:

.. list-table:: Gain to the stage-2 output at tt, 2 mV peak input (make records)
   :header-rows: 1
   :widths: 25 25 25 25

   * - Input (MHz)
     - Model (dB)
     - Extracted filter (dB)
     - Difference (dB)
   * - 1.00
     - -33.03
     - -31.89
     - -1.14
   * - 3.00
     - -12.55
     - -12.96
     - 0.41
   * - 5.02
     - 30.82
     - 30.98
     - -0.16
   * - 6.00
     - 2.88
     - 2.89
     - -0.01
   * - 7.00
     - -7.93
     - -7.98
     - 0.05
   * - 10.00
     - -22.11
     - -25.29
     - 3.18

Around the passband and at the 7 MHz interferer the model is within 0.16 dB of the extracted
filter, so its rejection at 7 MHz (38.75 dB) is the filter's (38.96 dB). The cross-coupled
mixer rejects the even harmonics of the clock, so a tone at 10 MHz comes out 56 dB below the
carrier in the extracted filter, where each path's own capacitor in the four-path filter let it
through 6 dB below. The model reads 1 MHz 1.1 dB low, where the stages' input coupling (a
corner near 0.4 MHz), which it leaves out, begins to count, and 10 MHz 3.2 dB high. The 10 MHz
difference was not traced.

.. image:: jamrel_response.png
   :alt: filter response from 1 to 10 MHz

The transistor chain over mismatch is a record too (`make decode-mismatch`: the chain bench at
82 degrees of carrier phase with the extracted filter, five fixed seeds at tt and ff_hot and
twelve at ss_cold). The decode fails at ss_cold in some mismatch samples: in one of the twelve
the first 1 after the hold ends 36.1 mV under the threshold and reads as 0, and four more keep
8.0, 43.7, 46.5 and 49.4 mV on it, under the detector's 50 mV rule. At tt and ff_hot every bit
decodes, with worst margins of 121.9 and 123.8 mV, both a 0. These are runs on this machine
outside CI.

Layout
------

Both filter stages, the wiring between them, the four phase lines, flush and gear are drawn as
one block, jamrel_filter, by layout/jamrel_filter.py with klayout.db, devices drawn layer by
layer. It is 422.2 by 135.2 um (0.0571 mm2). The input devices and degeneration resistors are
interdigitated with dummies and the error amplifier's pair is common-centroid. Each stage's two
capacitors are drawn as anti-parallel halves in one common-centroid array inside a ring of
dummy units, with the flush switches beside it, and each capacitor's two plate tracks run side
by side between vss tracks over the same length. The phase and flush lines reach the switches
at equal lengths, 7.5 um clear of the input gates, and the two sides of each stage are mirror
images. It is DRC clean in KLayout's deck and in Magic and matches its schematic in netgen
(CI's run of signoff/jamrel_filter.toml). Every bench of the macro simulates Magic's
capacitance extraction of it, with each transistor's fingers merged. The rest of the macro is
not drawn yet, and jamrel_ctrl is placed and routed by the stock OpenROAD flow on its own (flow
bench).

.. image:: jamrel_filter_layout.png
   :alt: jamrel_filter layout

Open items
----------

These stand in signoff/pending, which CI prints, each with its best figure:

* Capacitance on a stage-1 output besides the mixer is 105 to 108 fF against the plan's
  50 fF. The devices and the next stage's gate alone give 63 fF and stage 2's coupling
  capacitor about 10 fF more, so the limit needs a change of the circuit.
* The stretch rows are unmet: rejection 36.0 dB at ff_hot against 40 dB, and input noise
  37.1 nV/rtHz at tt against 30 nV/rtHz.
* The decode fails at ss_cold in some mismatch samples. In one of twelve samples of the chain
  the first 1 after the start-up hold ends 36.1 mV under the threshold and reads as 0, and in
  another it keeps 8.0 mV (make decode-mismatch). Stage 2's common mode is still settling when
  dump first falls, and the detector's gates, which float on their coupling capacitors while
  dump is low, follow it away from their levels (first_symbol bench, up to 1107.6 mV at
  ss_cold and 43.8 mV at tt against 30 mV). The bias cell's current error lowers a 1's signal
  in other samples.
* Stage 2's output common mode settles within 20 mV at 10.25 us after the enable edge at
  ss_cold, and at 10.84 us at tt with high resistors and capacitors, against 9 us (own rows).
  Over 30 seeds at ss_cold it settles at 9.8 to 16.9 us on the extracted filter (`signoff sim`
  of the servo bench, outside CI).
* A 5 mV step on stage 2's reference overshoots by up to 41% in the worst seed, against 20%
  (own row), in one hump with at most 3.75% swing back.
