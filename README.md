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

RESULTS_TABLE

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

The project needs, on the PATH: ngspice 45, Yosys with read_slang, GNU make, Python 3 with NumPy,
and `signoff`, the sign-off command of this workplace. `signoff run` judges every row of the
specification. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that all that
failed is on the open list, signoff/pending. The SKY130 PDK must be installed under $PDK_ROOT.

On a fresh machine two commands do all the set-up and work:

    make main     # builds the logic netlist, runs the chain and the rejection bench at tt
    make test     # installs pytest if missing and runs the unit tests of the measurement code

`make main` prints the decoded bits, the supply power and the rejection. Other entries:

    make sim BENCH=noise CORNER=ss_cold               # one bench at one corner
    make sim CONFIG=signoff/jamrel_review.toml BENCH=clkgen
    make signoff                                      # signoff run on every configuration
    bash .ci/run                                      # what CI runs

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top netlist jamrel.spice with the wire loads between blocks |
| rtl/ | jamrel_ctrl.sv, its Yosys script and the writer of its SPICE netlist |
| benches/ | ngspice decks, their post scripts and the shared measurement code |
| signoff/ | jamrel.toml (the specification's rows, with the locked limits copy), jamrel_review.toml (our own rows from the design review), pending |
| tests/ | unit tests of the measurement code, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table, failure notes |
