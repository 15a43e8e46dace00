# jamrel

jamrel is a power-gated IF filter-and-slicer hard macro on SKY130 for the wake-up receiver of a
sensor-node chip. It takes a 5 MHz OOK signal from the upstream mixer, filters it in two N-path
stages clocked at exactly 5 MHz, squares and integrates it over each 10 us symbol, and slices the
result once per symbol into dout. A tone 2 MHz away is rejected on chip by the two filter stages.
The macro runs from one supply of 1.62 to 1.98 V at 0 to 85 C.

```
                 pd                        clk 10 MHz          bitclk 100 kHz
                  |                            |                     |
             +---------+                 +-----------+               |
             |  bias   |--ib, vcm,       |  clkgen   |--ph0..ph3     |
             +---------+  vdump, ithr    +-----------+  clk_logic    |
                                               |                     |
inp/inn --> [ stage 1 ] --> [ stage 2 ] --> [ detector ] --> [ comparator ] --> [ ctrl ] --> dout, valid
             4 phases      4 phases        squarer,        StrongARM,          synthesised,
             1.6 pF x2     1.6 pF x2       integrate, dump clocked by bitclk   switched supply
```

Each stage is a pseudo-differential common-source amplifier whose high output resistance drives a
passive mixer on two floating MIM capacitors, so its output is a band-pass around the switching
frequency whatever the carrier's phase. The mixer is cross-coupled: C0 takes outp at ph0 and
outn at ph2 on one plate and the reverse on the other, C1 the same with ph1 and ph3, so DC and
twice the clock frequency are rejected as well as the tone 2 MHz away. A switch across each
capacitor empties it on flush, which ctrl raises for the first clock cycle of every dump, so every
symbol starts with empty filters. Each stage holds its output common mode with a fast loop on a
quarter of its load and a slower servo on its input devices' gate bias, which ctrl's gear output
slows down before the first counted symbol. The control logic runs from a supply switched by a
header, and its outputs are clamped low while its reset is asserted.

## Results

Both filter stages are drawn (layout/jamrel_filter.py) and pass DRC in KLayout's deck and in
Magic and LVS in netgen. Every figure below that involves the filter comes from its extracted
netlist (capacitance only, Magic's, with the fingers of each transistor merged by
layout/merge_fingers.py); the other blocks are transistor schematics with estimated wire
loads. In the chain bench the logic (jamrel_ctrl) runs as its synthesised gate netlist in
Icarus through ngspice's d_cosim, and its outputs reach the analog side through kit buffers;
the power and powerdown benches simulate its cells' transistors. The rows marked model come
from the real-number model (model/), whose parameters the model bench takes from block runs at
the same corner. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, resistors and
capacitors high) and ff_hot (1.98 V, 85 C, low). The datasheet (doc/datasheet.rst) gives every
figure with its limit and its source, the timing from the enable edge, and the model's records.

Unless the last column says otherwise, each figure is from CI's run of this tree on a clean
clone (`.ci/run`, one run of each bench at each corner, one thread a run, fixed seeds). signoff
calls a row of kind models "met on the schematic" whenever any block is a schematic, so its log
says so for these rows too.

| Row (limit) | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| decode: wrong bits of 1011 at 2 mV peak, 37 degrees (0) | 0 | 0 | 0 | chain bench |
| integrator margin, worst of the four decisions, mV | 136.7 (the 0) | 85.6 (the 1 after the 0) | 136.7 (the 0) | same runs |
| enable edge to the first rise of flush, us (own row, 10.3 to 10.8) | 10.584 | 10.587 | 10.582 | same runs |
| enable edge to the first fall of dump, us (own row, 12.3 to 12.8) | 12.583 | 12.585 | 12.582 | same runs |
| largest error of a ph0 cycle from 200 ns, ns (own row, at most 2) | 0.055 | 0.134 | 0.035 | same runs |
| supply power while decoding, ctrl's cells left out, uW (not a row) | 72.8 | 52.7 | 107.2 | same runs |
| active power of the whole macro, ctrl in transistors, uW (at most 80, tt) | 74.7 | | | power bench |
| power-down current, nA (at most 200, ff_hot) | | | 2.15 | powerdown bench |
| rejection at the second filter output, whole macro, dB (at least 30; stretch 40) | 39.0 | 41.8 | 36.0, stretch unmet | rejection bench |
| comparator offset, sigma of 30 samples, mV (at most 5) | 2.40 | 2.36 | 2.39 | comparator bench |
| worst common-mode loop phase margin, both stages, both gears, degrees (at least 45) | 71.5 | 71.2 | 68.0 | cmfb bench |
| bias start-up, us (at most 3) | 0.56 | 1.11 | 0.42 | startup bench |
| input noise at 5 MHz, an estimate from .noise with ph0 held on, nV/rtHz (stretch, at most 30) | 37.1, unmet | | | noise bench |
| model's in-band gain against the extracted filter's, dB (at most 1.5, tt) | 0.162 (model 30.819, extracted 30.981) | | | model bench |
| model's wrong bits of 1011 at 2 mV (own row, 0) and worst integrator margin, mV (own row, at least 50) | 0; 148.2 | 0; 92.2 | 0; 147.8 | same runs |
| logic bench failures (0) and outputs unknown after reset (0) | 0; 0 | | | logic bench, Icarus |
| jamrel_ctrl after the stock OpenROAD flow: route violations (0); worst setup and hold slack, slow and fast Liberty with a 5% derate, ns (at least 0) | 0; setup 19.397 slow, 19.814 fast; hold 0.524 slow, 0.195 fast | | | flow bench |
| rejection at the second filter output, jamrel_filter alone, dB (at least 30) | 39.8 | 42.2 | 36.9 | filter bench |
| tone at 10.00 MHz against the in-band tone, jamrel_filter alone, dB (own row, at least 40) | 60.9 | 59.5 | 57.1 | same runs |
| in-band gain of both stages, jamrel_filter alone, dB | 31.87 | 31.77 | 30.77 | same runs |
| output at exactly 5.000 MHz with no input, referred to the input, mV (own row, at most 0.1) | 0.0048 | 0.0029 | 0.0093 | same runs |
| capacitance on a stage-1 output besides the mixer, fF (own row, at most 50) | 106.2, unmet | 107.7, unmet | 105.4, unmet | nodecap bench |
| DRC (KLayout deck and Magic), LVS (netgen), capacitance extraction of jamrel_filter | clean, matched, done | | | area 0.0571 mm2 (422.2 by 135.2 um) |
| rejection of jamrel_filter over five mismatch seeds, dB (own row, at least 30) | | 41.7 to 42.3 | | filter bench |
| vcm, mV (own row, 510 to 590) | 551.6 | 544.1 | 558.2 | stage bench |
| switch Ron at the top of the swing, and with the 3-sigma offset, kOhm (own rows, at most 3) | 0.64; 0.73 | 1.54; 2.43 | 0.48; 0.52 | same runs |
| worst loop phase margin over 30 seeds, degrees (own row, at least 45) | 61.0 | 59.8 | 58.1 | cmfb bench |
| stage-2 and stage-1 output common mode at 3 sigma over 30 seeds, mV (own rows, within 50) | -28.1 to +23.3; -36.2 to +22.5 | -27.1 to +22.7; -35.0 to +21.9 | -30.4 to +24.0; -39.0 to +23.4 | same runs |
| worst output from vcm (within 80), cascode margin and switch Ron over 30 seeds, ph0 and ph2 on (own rows) | 25.7 mV; 180 mV; 0.56 kOhm | 25.0 mV; 207 mV; 1.06 kOhm | 27.5 mV; 115 mV; 0.45 kOhm | stage_offset bench |
| error amplifier tail margin over 30 seeds, mV (own row, at least 50) | 458 | 226 | 716 | error_tail bench |
| overshoot and swing back after a 5 mV step on stage 2's reference, worst of 30 seeds, % (own rows, at most 20 and 5) | | 23.7, unmet; 2.4 | 40.95, unmet; 3.75 | cm_step bench |
| stage-1 and stage-2 output common mode settled within 20 mV after the enable edge, us (own rows, at most 9) | 4.80; 8.33 | 7.21; 10.25, unmet | 3.11; 7.89 | servo bench |
| worst 1 after a 0 at the low level and 0 after a 1 at the high level over 30 seeds, mV (own rows, at least 50) | 110.3; 55.4 | 82.7; 63.2 | 132.7; 32.2, unmet | detector_margin bench |
| worst offset of the squarer's gates from their levels during the first symbol over 30 seeds, mV (own row, at most 30) | 43.8, unmet | 1107.6, unmet | 6.0 | first_symbol bench |

The rows not listed here (the clock generator's rows, the stage's gains, the detector's
residue and decisions) are judged at every corner by CI's `signoff run`, whose log prints them.
The stage bench reads single stages on their schematic, which carries no wire loads, so its
gains are a little high; the filter bench gives the extracted gain.

The present drawing of the filter is the cross-coupled mixer with its flush switches and the
new stage core. It puts 105 to 108 fF on a stage-1 output besides the mixer; the node's limit
needs a change of the circuit and stays open (Design failures, "Layout: output node
capacitance and rejection, cross-coupled mixer"). Against the four-path drawing, the
cross-coupled mixer takes a tone at 10 MHz from 6 dB below the carrier to 57 dB or more below.

The loops hold 58 degrees or more in every seed at the locked corners and 69 degrees or more
at the crossed ones (below). What stays open is in signoff/pending, which CI prints. The
decode fails at ss_cold in some mismatch samples: in one of twelve samples of the chain the
first 1 after the start-up hold reads as 0 (below). Stage 2's common mode settles late at
ss_cold and, in some samples, after dump first falls, while the detector's gates float on
their coupling capacitors, and the first_symbol bench shows those gates up to 1.1 V from
their levels at ss_cold. Also open: a step on stage 2's reference overshoots in one hump, the
0 after a 1 under mismatch at ff_hot keeps less than 50 mV in the detector margin bench, and
the node capacitance and the two stretch rows.

### Crossed corners

`make crossed` runs each block's short benches once at the five corners that the locked three
leave out, with the rows of both configurations that are not tied to a corner or to samples,
on the extracted filter of the present drawing. Its run on this machine (the circuits of this
tree, about 4 minutes a corner on four cores) met every row but one.

| Corner | vcm, mV | Ron at the top of the swing, kOhm | Worst loop margin, degrees | Stage-2 settling, us |
|---|---|---|---|---|
| ss, 1.62 V, 85 C, R and C high | 547.3 | 1.67 (2.32 with the offset) | 69.6 | 8.56 |
| ff, 1.62 V, 85 C, R and C low | 546.1 | 0.96 (1.17) | 69.3 | 7.89 |
| ff, 1.98 V, 0 C, R and C low | 556.7 | 0.37 (0.40) | 72.5 | 7.89 |
| tt, R and C high | 552.6 | 0.64 (0.74) | 72.2 | 10.84, unmet (at most 9) |
| tt, R and C low | 550.7 | 0.64 (0.73) | 70.8 | 7.89 |

The stage-2 settling miss at tt with high resistors and capacitors is the start-up race of
pbias that also sets the miss at ss_cold (Design failures, "Servo: stage 2 settles after 9 us
at ss_cold on the extracted filter"). The loops' crossings at each corner are in the
datasheet.

### Records too long for CI

`make records` runs the real-number model at tt over input level, carrier phase, carrier offset
and clock duty, and over input frequency from 1 to 10 MHz beside six transient runs of the
extracted filter. Its run on this machine on this tree (28 minutes on four cores, beside other
runs) found every level from 1.2 mV to 20 mV decoded and the first error at 1.0 mV, and no
wrong bit over the full turn of phase, offsets up to 50 kHz either way, or 45% and 55% duty.
With flush the 0 after a 1 keeps 148.2 mV at 20 mV, where the four-path filter kept 16.9 mV.
The datasheet gives the tables and plots, and where the model and the extracted filter part.

`make decode-mismatch` runs the chain at 82 degrees of carrier phase over mismatch seeds from
signoff/records/jamrel_mismatch.toml: five at tt and ff_hot, and twelve at ss_cold, where stage 2
settles last, with the row first_one_margin on the first 1 after the hold (the detector's
50 mV rule). It exits with an error while a sample misses, and it does now. The twelve at
ss_cold were run on this tree with the target's command at ss_cold, six at a time instead of
three (19 minutes, 104 CPU minutes): sample 11 reads the first 1 as 0 (36.1 mV under the
threshold), so the decode fails at ss_cold in some mismatch samples, and the first 1 keeps
8.0, 43.7, 46.5 and 49.4 mV in four more. Sample 8 also keeps only 15.9 and 14.5 mV on its
later 1s. The causes and three attempts are in Design failures ("Decode: the first 1 after
the hold reads 0 at ss_cold under mismatch"). The five at tt and ff_hot come from the target's
run with five seeds a corner on the tree before this change, whose circuits are the same
(62 minutes on eight cores beside other runs): no wrong bit, worst margins 121.9 mV at tt and
123.8 mV at ff_hot. CI no longer runs three of these seeds at tt, for its time (Design
failures, "CI: 64 minutes on 8 cores").

### CPU time

| Bench | Time of one run |
|---|---|
| chain | 9.9 to 11.0 min in CI (26.0 to 29.3 min in the run of commit d2112b8); 8.6 CPU min a sample at ss_cold in make decode-mismatch, six at a time, on the machine of afdafe6's CI run |
| rejection | 7.2 to 7.5 min in CI (19.9 to 21.9 min in the run of d2112b8); 13.8 CPU min at tt beside other runs on the slower machine (16.0 without bypass) |
| power | 10.9 min in CI (22.8 min in the run of d2112b8) |
| model | 1.3 to 2.7 min in CI (3.2 to 8.7 min in the run of d2112b8; the longest at tt, with the extracted filter's gain run); run twice, once more for the planted integrator fault |
| filter | 1.8 to 2.2 min in CI (4.3 to 5.5 min in the run of d2112b8) |
| flow | 2.7 min in CI |
| powerdown | 1.6 min in CI (2.6 min in the run of d2112b8) |
| clkgen, stage | about 3 CPU min each at tt (stage 2.9 with steps of up to 5 ns) |
| logic | 1.4 min in CI |
| detector | about 1 CPU min |
| startup | 38 to 46 s in CI |
| cm_step | 16 to 21 s a sample (60 samples) |
| cmfb | 15 s a sample at tt alone (93 runs in our configuration, 3 in the macro's), 33 s before the nodesets |
| detector_margin | 8 s a sample alone with bypass, 11 s without (90 samples) |
| comparator | 10 s a sample alone, 10 to 26 s in CI (90 samples) |
| stage_offset, error_tail | 3 to 4 s a sample (90 samples each) |
| first_symbol | 4.5 CPU s a sample at ss_cold (93 runs), on the machine of afdafe6's CI run |
| servo, noise, nodecap | a few seconds each |

"In CI" is the time from a run's first file to its last in CI's run, with the macro's and the
drawn filter's configurations at normal priority on the eight cores, so it is above the run's
CPU time. Our own configuration runs at a lower priority beside them, so its times in CI are
not CPU times; theirs come from `signoff sim` runs on this machine, mostly with other runs
beside them. Eight copies of a cut of the chain run at once took 1.3 times the CPU of two.

CI's whole run on a fresh clone with an empty HOME and the shared lock beside it (commit
19215ea) took 1,071 s (18 minutes) on 8 cores and 138 CPU minutes, against an aim of 30 and a
limit of 45 that the project set itself (CI's hard cap is 120). jamrel ended SIGNOFF PASS,
jamrel_filter and jamrel_review SIGNOFF OPEN with every failure on the open list, and the lock
check passed in all three. Its figures are those of the run of commit d2112b8, whose circuits
it shares, and it adds the first_symbol bench; the run of afdafe6 (1,010 s, no lock beside it)
gave every figure the same. The machine of these runs was about 2.5 times faster on each bench:
the run of d2112b8 took 2,502 s (324 CPU minutes), its eight longest runs (the chain and
rejection benches at each corner, power and powerdown, started together) ending between 20
and 29 minutes in. The macro's three planted faults take about 3 minutes after its rows. The
other CPU times in the table above that do not name CI come from runs on the slower machine.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | analog in | 5 MHz OOK, AC-coupled on chip; 2 mV peak differential decodes |
| clk | in | 10 MHz clock, CMOS levels, 45 to 55% duty |
| bitclk | in | 100 kHz bit clock; its rising edge is the symbol boundary |
| pd | in | power-down, active high; its falling edge is the enable edge |
| dout | out | decided bit, updated within 1 us after each bitclk rise, low in power-down |
| valid | out | high once dout holds a bit integrated wholly after the enable edge |

## Getting started

The project needs, on the PATH: ngspice 45, Yosys with read_slang, Icarus Verilog 13 (with
ngspice's ivlng bridge for d_cosim), Magic, netgen, KLayout with its Python module, OpenROAD
with OpenROAD-flow-scripts in $FLOW_HOME, GNU make, Python 3 with NumPy, and `signoff`, the
sign-off command of this workplace. `make plots` installs matplotlib when it is missing. `signoff run` judges every row of the
specification. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that all that
failed is on the open list, signoff/pending. The SKY130 PDK must be installed under $PDK_ROOT.

On a fresh machine two commands do all the set-up and work:

    make main     # builds the logic and the layout, runs the chain and the filter bench at tt
    make test     # installs pytest if missing and runs the unit tests of the measurement code

`make main` prints the decoded bits, the integrator margins and the filter's rejection; the
chain takes about 20 minutes of one core. Other entries:

    make sim BENCH=noise CORNER=ss_cold               # one bench at one corner
    make sim CONFIG=signoff/jamrel_review.toml BENCH=clkgen
    make signoff                                      # signoff run on every configuration
    make crossed                                      # short benches at the crossed corners
    make decode-mismatch                              # the chain over mismatch seeds, twelve at ss_cold
    make flow                                         # jamrel_ctrl through the stock flow
    make model-params                                 # the model's parameters at tt, for the logic bench
    make records                                      # the model's records at tt
    make plots                                        # the datasheet's plots, after make chain and records
    make plot-layout                                  # doc/jamrel_filter_layout.png
    bash .ci/run                                      # what CI runs

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, jamrel_filter.spice with both stages, and the top netlist jamrel.spice with the wire loads between blocks |
| rtl/ | jamrel_ctrl.sv, its Yosys script and the writer of its SPICE netlist |
| model/ | the real-number model (one file a block, with jamrel_ctrl's own RTL), its testbench, the model bench that characterises the blocks and compares the gain, the records script, and the parameters at tt that the logic bench uses (generated by the model bench) |
| flow/ | the stock OpenROAD flow's configuration, constraints and hooks for jamrel_ctrl, and the script that runs it and reads its slacks and violations |
| layout/ | jamrel_filter.py, which draws both filter stages with klayout.db, plot.py for its picture, and merge_fingers.py, which merges the fingers of the filter's extraction for the benches |
| benches/ | ngspice decks, their post scripts, the command benches (nodecap, cmfb, stage_offset, logic), the co-simulation wrapper of ctrl, crossed.py (the configuration of make crossed) and the shared measurement and netlist code |
| signoff/ | jamrel.toml (the specification's rows, with the locked limits copy, and our rows on the chain and the model), jamrel_filter.toml (the drawn filter, with its locked limits copy), jamrel_review.toml (our own rows from the design review), records/jamrel_mismatch.toml (the chain over mismatch seeds, for make decode-mismatch), pending |
| tests/ | unit tests of the measurement code, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the datasheet and its plots (doc/plots.py), design review table, failure notes |
