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
real-number model, which is not built yet. Each figure is from one `signoff sim` run of the
bench named at each corner, one thread a run, fixed seed 1. The corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, 0 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C, low).

| Row (limit) | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
CHAIN_ROWS
| active power of the whole macro, ctrl in transistors, uW (at most 80, tt) | 58.7 | | | `signoff sim signoff/jamrel.toml power --corner tt` |
| rejection at the second filter output, jamrel_filter alone, dB (at least 30; stretch 40) | 39.3 | 42.6 | 36.6 | `signoff sim signoff/jamrel_filter.toml filter --corner C` |
| in-band gain of both stages, jamrel_filter alone, dB | 31.3 | 32.3 | 30.4 | same runs |
| output at exactly 5.000 MHz with no input, referred to the input, mV (own row, at most 0.1) | 0.158, unmet | 0.166, unmet | 0.154, unmet | same runs |
| capacitance on a stage-1 output besides the mixer, fF (own row, at most 50) | 118.4, unmet | 119.0, unmet | 118.8, unmet | `signoff sim signoff/jamrel_filter.toml nodecap --corner C` |
| common-mode loop phase margin, degrees (at least 45) | 67.7 | 49.8 | 67.1 | `signoff sim signoff/jamrel_review.toml cmfb --corner C --samples 0` |
| servo phase margin, degrees (own row, at least 45) | 62.8 | 75.4 | 46.1 | `signoff sim signoff/jamrel_review.toml servo --corner C` |
| stage-2 output settled within 20 mV after the enable edge, us (own row, at most 9) | 6.37 | 9.62, unmet | 4.20 | same runs |
| stage-2 output common mode, mean and 3 sigma over 30 seeds, mV (own row, within 150) | -95 to +56 | -121 to +47 | -82 to +60 | `signoff sim signoff/jamrel_review.toml cmfb --samples 30` (extreme seeds) |
| input noise at 5 MHz, an estimate from .noise with ph0 held on, nV/rtHz (stretch, at most 30) | 37.1 | | | `signoff sim signoff/jamrel.toml noise --corner tt` |
| bias start-up, us (at most 3) | 0.46 | | | `signoff sim signoff/jamrel.toml startup --corner tt` |
| worst 1 after a 0 at the low level and 0 after a 1 at the high level over 30 seeds, mV (own rows, at least 50) | 83.9; 81.4 | 62.8; 81.1 | 97.1; 67.2 | `signoff sim signoff/jamrel_review.toml detector_margin --samples 30` |

The rows not listed here (comparator offset, power-down current, the clock generator's and the
stage's own rows, the rejection bench of the whole macro) are judged at every corner by CI's
`signoff run`, whose log prints them; CI_NOTE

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
CPU_ROWS

CI_TIME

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
chain takes about half an hour of one core. Other entries:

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
| layout/ | jamrel_filter.py, which draws both filter stages with klayout.db, and plot.py for its picture |
| benches/ | ngspice decks, their post scripts, the command bench nodecap, the co-simulation wrapper of ctrl and the shared measurement code |
| signoff/ | jamrel.toml (the specification's rows, with the locked limits copy, and our rows on the chain), jamrel_filter.toml (the drawn filter, with its locked limits copy), jamrel_review.toml (our own rows from the design review), pending |
| tests/ | unit tests of the measurement code, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table, failure notes, the layout's picture |
