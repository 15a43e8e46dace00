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
             4-path        4-path          squarer,        StrongARM,          synthesised,
             0.8 pF x4     0.8 pF x4       integrate, dump clocked by bitclk   switched supply
```

Each stage is a pseudo-differential common-source amplifier whose high output resistance drives a
four-path passive mixer on floating MIM capacitors, so its output is a band-pass around the
switching frequency whatever the carrier's phase. The control logic runs from a supply switched
by a header, and its outputs are clamped low while its reset is asserted.

## Results

Both filter stages are drawn (layout/jamrel_filter.py) and pass DRC in KLayout's deck and in
Magic and LVS in netgen. Every figure below that involves the filter comes from its extracted
netlist (capacitance only); the other blocks are transistor schematics with estimated wire
loads. In the chain bench the logic (jamrel_ctrl) runs as its synthesised gate netlist in
Icarus through ngspice's d_cosim, and its outputs reach the analog side through kit buffers;
the power and powerdown benches simulate its cells' transistors. Nothing comes from the
real-number model, which is not built yet. Each figure is from one run of the bench named at
each corner, one thread a run, fixed seed 1: either CI's `signoff run` on a clean clone or a
`signoff sim` run. signoff calls a row of kind models "met on the schematic" whenever any block
is a schematic, so its log says so for these rows too. The corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, 0 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C, low).

| Row (limit) | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| decode: wrong bits of 1011 at 2 mV peak, 37 degrees (0) | 0 | 0 | 0 | CI, `signoff run signoff/jamrel.toml` (chain bench) |
| integrator margin, worst of the four decisions, mV | 131.6 (a 0 after a 1) | 75.9 (the first 1) | 123.9 (a 0 after a 1) | same runs |
| decode at 82 degrees of carrier phase (own row, 0, tt) | 0 (margin 130.4 mV) | | | same run |
| decode over three mismatch seeds (own row, 0, tt) | 0, 0, 0 (worst margins 48.9, 155.5, 146.3 mV) | | | same run |
| enable edge to the first fall of dump, us (own row, 12.3 to 12.8) | 12.583 | 12.586 | 12.582 | same runs |
| supply power while decoding, ctrl's cells left out, uW (not a row) | 66.2 | 47.4 | 97.2 | same runs |
| rejection at the second filter output, whole macro, dB (at least 30; stretch 40) | 38.9 | 40.3 | 35.9 | same CI run (rejection bench) |
| power-down current, nA (at most 200, ff_hot) | | | 2.07 | same CI run (powerdown bench) |
| comparator offset, sigma of 30 samples, mV (at most 5) | 1.69 to 1.82 over the corners | | | same CI run (comparator bench) |
| active power of the whole macro, ctrl in transistors, uW (at most 80, tt) | 58.7 | | | same CI run (power bench) |
| rejection at the second filter output, jamrel_filter alone, dB (at least 30) | 39.7 | 41.9 | 36.9 | `signoff run signoff/jamrel_filter.toml` on a clean clone (filter bench) |
| in-band gain of both stages, jamrel_filter alone, dB | 31.8 | 31.7 | 30.8 | same run |
| output at exactly 5.000 MHz with no input, referred to the input, mV (own row, at most 0.1) | 0.159, unmet | 0.166, unmet | 0.154, unmet | same run |
| capacitance on a stage-1 output besides the mixer, fF (own row, at most 50) | 118.4, unmet | 119.0, unmet | 118.8, unmet | same run (nodecap bench) |
| DRC (KLayout deck and Magic), LVS (netgen), capacitance extraction of jamrel_filter | clean, matched, done | | | same run; area 0.0415 mm2 (370.2 by 112.0 um) |
| common-mode loop phase margin, degrees (at least 45) | 67.7 | 49.8 | 67.1 | `signoff sim signoff/jamrel_review.toml cmfb --corner C --samples 0` |
| servo phase margin, degrees (own row, at least 45) | 62.8 | 75.4 | 46.1 | `signoff sim signoff/jamrel_review.toml servo --corner C` |
| stage-2 output settled within 20 mV after the enable edge, us (own row, at most 9) | 6.37 | 9.62, unmet | 4.20 | same runs |
| stage-2 output common mode, mean and 3 sigma over 30 seeds, mV (own row, within 150) | -95 to +56 | -121 to +47 | -82 to +60 | `signoff sim signoff/jamrel_review.toml cmfb --samples 30` (extreme seeds) |
| input noise at 5 MHz, an estimate from .noise with ph0 held on, nV/rtHz (stretch, at most 30) | 37.1 | | | `signoff sim signoff/jamrel.toml noise --corner tt` |
| bias start-up, us (at most 3) | 0.46 | | | `signoff sim signoff/jamrel.toml startup --corner tt` |
| worst 1 after a 0 at the low level and 0 after a 1 at the high level over 30 seeds, mV (own rows, at least 50) | 83.9; 81.4 | 62.8; 81.1 | 97.1; 67.2 | `signoff sim signoff/jamrel_review.toml detector_margin --samples 30` |

The rows not listed here (the clock generator's and the stage's own rows, the detector's
residue and decisions) are judged at every corner by CI's `signoff run`, whose log prints them.
The stage bench reads single stages on their schematic, which no longer carries wire loads,
so its gains are a little high; the filter bench gives the extracted gain.

The common-mode loop loses margin once drawn: on the schematic filter (no wire loads) the cmfb
bench gives 86.7, 65.2 and 87.4 degrees at tt, ss_cold and ff_hot, against 67.7, 49.8 and 67.1
extracted (`signoff sim signoff/jamrel_review.toml cmfb --samples 0`, with and without
`--schematic`).

The servo's margin under mismatch and at corners outside the locked three is weaker than the
table shows: see the open list, signoff/pending, which CI prints.

### Crossed corners

`make crossed` runs each block's short benches once at the corners that the locked three
leave out, with the rows of both configurations that are not tied to a corner or to samples.
Its run on this machine (extracted filter) met every row at tt with resistors and capacitors
high, and missed these:

| Corner | Missed rows |
|---|---|
| ss, 1.62 V, 85 C, R and C high | switch Ron 4.67 kOhm at 130 mV above vcm and 12.3 kOhm at 200 mV (at most 3) |
| ff, 1.62 V, 85 C, R and C low | switch Ron 3.32 kOhm at 200 mV above vcm (at most 3) |
| ff, 1.98 V, 0 C, R and C low | servo phase margin 19.5 degrees (at least 45) |
| tt, R and C low | servo phase margin 43.3 degrees (at least 45) |

The stage bench's output-capacitance figure there (46 to 50 fF) is read on the schematic stage,
which no longer carries wire loads; the extracted figure is the nodecap row above.

### Records too long for CI

`make decode-mismatch` runs the chain over five mismatch seeds at each corner (15 runs of about
half an hour each). It has not been run yet; CI runs three seeds at tt (row decode_mismatch).

### CPU time

One run of each bench on this machine, one thread, from the process's CPU time or, where
noted, from the time stamps of its deck and log:

| Bench | CPU time |
|---|---|
| chain | 39 to 41 min on the extracted filter (CI, 7 runs); 24 min on the schematic filter |
| rejection | 22 to 25 min on the extracted filter (CI); 6.5 min on the schematic |
| power | 20 min |
| filter | 10 min (13 to 14 with the detector cell as its load) |
| powerdown | 3.1 min |
| clkgen | 2.9 min |
| stage | 2.7 min |
| detector | 51 s |
| startup | 24 s |
| nodecap | under 20 s |
| detector_margin | 12 to 14 s a sample (90 samples in all) |
| comparator | 11 s a sample (90 samples in all) |
| cmfb, servo, noise | a few seconds each |

The chain and power figures are the process's CPU time sampled every 20 s during CI's run;
the others are from earlier runs at tt on the same netlists, the filter, stage, clkgen and
servo runs from the process's CPU time and the rest from the time stamps of deck and log.

CI's whole run on a clean clone of this tree took 5,497 s (92 minutes) and 540 CPU minutes on
8 cores, against an aim of 30 and a limit of 45 that the project set itself (CI's hard cap is
120). The chain's seven runs take about 290 CPU minutes and the rejection bench's eight about
185, so no ordering brings CI under about 70 minutes on 8 cores. The extracted filter holds each
finger and resistor bar as a device of its own, which nearly doubled the chain's and the
rejection bench's time against the schematic. This stays open.

In that run the macro's configuration ended SIGNOFF OPEN, and the other two failed. The filter
bench listed the detector, a cell with no layout, as its load, which voids its rows in a
configuration of kind analog, and several benches of both configurations ran past their run
limits at the lower priority while the chain held every core (clkgen and stage at 20 minutes,
rejection over seeds at 45, filter at 45). The rows that did run in jamrel_review.toml were met
but for servo_settling_stage2, which is on the open list. The detector's input network is now
part of the filter bench, and every bench of the two lower-priority configurations has a
100-minute limit. `signoff run signoff/jamrel_filter.toml` was rerun on a clean clone after the
fix and ended SIGNOFF OPEN; the whole of CI was not run again.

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
ngspice's ivlng bridge for d_cosim), Magic, netgen, KLayout with its Python module, GNU make,
Python 3 with NumPy, and `signoff`, the sign-off command of this workplace. `signoff run` judges every row of the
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
    make decode-mismatch                              # the chain over five seeds a corner
    make plot-layout                                  # doc/jamrel_filter_layout.png
    bash .ci/run                                      # what CI runs

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, jamrel_filter.spice with both stages, and the top netlist jamrel.spice with the wire loads between blocks |
| rtl/ | jamrel_ctrl.sv, its Yosys script and the writer of its SPICE netlist |
| layout/ | jamrel_filter.py, which draws both filter stages with klayout.db, plot.py for its picture, and merge_fingers.py, which merges the fingers of the filter's extraction for the benches |
| benches/ | ngspice decks, their post scripts, the command bench nodecap, the co-simulation wrapper of ctrl and the shared measurement code |
| signoff/ | jamrel.toml (the specification's rows, with the locked limits copy, and our rows on the chain), jamrel_filter.toml (the drawn filter, with its locked limits copy), jamrel_review.toml (our own rows from the design review), pending |
| tests/ | unit tests of the measurement code, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table, failure notes, the layout's picture |
