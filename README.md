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

All figures below are from the transistor schematics (no layout is drawn yet) under the
kit's corner models, each from one `signoff sim` run of the bench named, one thread a run, fixed
seed 1. None comes from extracted layout or from the model, which are not built yet. The
corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, resistors and capacitors high) and ff_hot
(1.98 V, 85 C, low).

| Row (limit) | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| decode: wrong bits of 1011 at 2 mV peak (0) | 0 | 0 | 0 | `signoff sim signoff/jamrel.toml chain --corner C` |
| integrator margin, worst of the four decisions | 73.9 mV (a 0 after a 1) | 70.8 mV | 66.3 mV | same runs |
| active power, uW (at most 80, tt) | 65.2 | 47.9 | 95.0 (not judged: the limit holds at tt) | same runs |
| decode at 82 degrees of carrier phase (0, tt) | 0 (margin 73.7 mV) | | | `signoff sim signoff/jamrel_review.toml chain --corner tt --at phase=82` |
| power-down current, nA (at most 200, ff_hot) | 0.07 | -0.07 | 2.07 | `signoff sim signoff/jamrel.toml powerdown` |
| rejection of a tone 2 MHz off, dB (at least 30; stretch 40) | 39.5 | 40.3 | 35.5 | `signoff sim signoff/jamrel.toml rejection`, before the fix "Rejection measurement: window one sample short" of Design failures, which moved a known 40.00 dB case by 0.03 dB |
| comparator offset, sigma of 30 samples, mV (at most 5) | 1.74 | 1.81 | 1.68 | `signoff sim signoff/jamrel.toml comparator --samples 30` |
| input noise at 5 MHz, an estimate from .noise with ph0 held on, nV/rtHz (stretch, at most 30) | 36.0 | 36.1 | 38.0 | `signoff sim signoff/jamrel.toml noise` |
| common-mode loop phase margin, degrees (at least 45) | 110.0 | 73.6 | 111.6 | `signoff sim signoff/jamrel.toml cmfb` |
| bias start-up, us (at most 3) | 0.46 | 0.93 | 0.33 | `signoff sim signoff/jamrel.toml startup` |
| model agreement, logic bench, logic reset, flow | not built | | | listed in signoff/pending |

Rows of our own design review (signoff/jamrel_review.toml), at tt, each from
`signoff sim signoff/jamrel_review.toml BENCH --corner tt`. The stage and detector benches were
also run at ss_cold and ff_hot (all their rows met but the node capacitance, 65.2 and 62.0 fF);
`signoff run` judges every row at every corner:

| Row (limit) | tt | Bench |
|---|---|---|
| first mixer phase after the enable edge, ns (at least 40) | 46.7 | clkgen |
| first clk_logic pulse, ns (at least 90) | 99.5 | clkgen |
| smallest non-overlap gap, ns (0.5 to 6; 2 to 3 at tt) | 2.57 | clkgen |
| clock generator and power gate in power-down, nA (50; 20) | 0.38; 0.02 | clkgen |
| vdd_logic rise after the enable edge, ns (at most 100); droop, % (at most 5) | 42.8; 3.1 | clkgen |
| reset held through a 10 us supply ramp with pd low; phases in order after it | yes; yes | clkgen |
| stage 1 and stage 2 in-band gain with their real loads, dB (at least 14) | 17.6; 15.8 | stage |
| mixer switch Ron at 130 and 200 mV above vcm, kOhm (at most 3) | 0.69; 0.86 | stage |
| stage-1 output node capacitance besides the mixer, fF (at most 50) | 63.2, unmet | stage |
| integrator residue after a dump, mV (at most 5) | 0.94 | detector |
| worst-transition margins at the low- and high-gain ends, mV (at least 50) | 97.4; 75.5 | detector |
| rejection over 5 mismatch samples at ss_cold, dB (at least 30) | 38.8 to 44.4 (ss_cold) | rejection, `--corner ss_cold --samples 5` |
| stage-2 output common mode, mean and 3 sigma over 30 samples, mV (within 150) | -637 to +599, unmet | cmfb, `--samples 30` |

What is unmet or not built stands in signoff/pending with its best figure, and CI prints it.

### CPU time

One run of each bench at tt on this machine, one thread, from the time stamps of its deck and
log (`signoff sim ... --corner tt`):

| Bench | CPU time |
|---|---|
| chain | 113 min (110 to 113 min at the other corners and at 82 degrees) |
| rejection | 6.5 min |
| powerdown | 2.3 min |
| clkgen | 2.9 min |
| stage | 2.2 min |
| detector | 46 s |
| startup | 15 s |
| comparator | 11 s a sample (90 samples in all) |
| cmfb, noise | about 1 s |

The chain bench sets CI's time: every corner of it runs at once, so CI should take somewhat more
than one chain run, about two hours (an estimate: CI has not yet been run whole at this chain
cost), against an aim of 30 minutes on 8 cores. The logic's transistors and
the fine charge tolerance that its flops need (Design failures, "Chain: the hold counter skipped
counts") take most of it.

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

`make main` prints the decoded bits, the supply power and the rejection; the chain bench alone
takes close to two hours of one core. Other entries:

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
