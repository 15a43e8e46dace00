"""Block runs that give the real-number model its parameters, and the arithmetic on their results."""

import math
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CARRIER = 5.02e6
CLOCK_PERIOD = 100e-9
SOURCE_OHMS = 5e3
INPUT_CM = 0.9
SQUARER_RANGE = 0.4
SQUARER_STEP = 0.01
# ctrl raises gear this long after the enable edge (36 cycles of the hold at 5 MHz)
GEAR_US = 7.8


# Arithmetic

def node_params(frequency, impedance):
    """Resistance and capacitance of a node from its impedance at one frequency."""
    admittance = 1 / impedance
    if admittance.real <= 0 or admittance.imag <= 0:
        raise MeasureError(f"node impedance {impedance:.4g} is not a resistor beside a capacitor")
    return 1 / admittance.real, admittance.imag / (2 * math.pi * frequency)


def path_params(frequency, with_path, without_path):
    """Series resistance and capacitance of a mixer path, from the node impedance with and
    without it connected."""
    series = 1 / (1 / with_path - 1 / without_path)
    if series.real <= 0 or series.imag >= 0:
        raise MeasureError(f"path impedance {series:.4g} is not a resistor in series with a capacitor")
    return series.real, -1 / (2 * math.pi * frequency * series.imag)


def flush_resistance(frequency, flushed, without_path, rsw):
    """Resistance of a path capacitor's flush switch, from the node impedance with the path and
    its flush closed, the node without the path, and the path's switch resistance."""
    across = 1 / (1 / flushed - 1 / without_path) - rsw
    admittance = 1 / across
    # a closed flush switch of a few kOhm carries most of the admittance at the carrier
    if admittance.real <= 0.01 * abs(admittance):
        raise MeasureError(f"the flushed path {across:.4g} shows no resistance across its capacitor")
    return 1 / admittance.real


def transconductance(gain, impedance):
    """Short-circuit transconductance of an inverting stage from its gain into a known load."""
    return abs(gain / impedance)


def crossings(time, signal, level, rising):
    """Times at which signal crosses level in one direction, interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) < 2 or len(time) != len(signal):
        raise MeasureError("no waveform to find crossings in")
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_gaps(time, phases, level, start):
    """Mean time from each phase's fall to the next phase's rise, after start."""
    gaps = []
    for k in range(4):
        falls = crossings(time, phases[k], level, rising=False)
        rises = crossings(time, phases[(k + 1) % 4], level, rising=True)
        falls = falls[falls > start]
        if len(falls) == 0:
            raise MeasureError(f"phase {k} never falls after {start:g} s")
        for fall in falls:
            later = rises[rises > fall]
            if len(later) == 0:
                continue
            gap = later[0] - fall
            if gap > CLOCK_PERIOD / 2:
                raise MeasureError(f"phase {(k + 1) % 4} rises {gap:g} s after phase {k} falls")
            gaps.append(gap)
    if len(gaps) < 4:
        raise MeasureError("too few phase edges to measure the gap")
    return float(np.mean(gaps)), float(np.min(gaps)), float(np.max(gaps))


def first_flip(inputs, decisions):
    """Input at which a rising ramp's decisions turn from 0 to 1 for good, halfway between the
    last 0 and the first 1."""
    inputs = list(inputs)
    decisions = list(decisions)
    if len(inputs) != len(decisions) or len(inputs) < 2:
        raise MeasureError("no comparator decisions")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise MeasureError("the ramp does not take the comparator from 0 to 1")
    last_zero = max(index for index, value in enumerate(decisions) if value == 0)
    return 0.5 * (inputs[last_zero] + inputs[last_zero + 1])


def integrator_capacitance(current, time, voltage, start, stop):
    """Integrator capacitance from its slope under a known current."""
    time = np.asarray(time, dtype=float)
    inside = measure.window(time, start, stop)
    if inside.sum() < 3:
        raise MeasureError(f"fewer than three points between {start:g} and {stop:g} s")
    slope = np.polyfit(time[inside], np.asarray(voltage, dtype=float)[inside], 1)[0]
    if slope == 0 or np.sign(slope) != np.sign(current):
        raise MeasureError(f"integrator slope {slope:g} V/s does not follow {current:g} A")
    return current / slope


def read_complex(path, names):
    """A wrdata table of real and imaginary parts, columns name_re and name_im, one row a
    frequency."""
    columns = ["frequency"]
    for name in names:
        columns += [f"{name}_re", f"{name}_im"]
    table = measure.read_table(path, columns)
    return {name: table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in names}, table["frequency"]


# Decks

# The carrier first, and two more points because a table needs more than one row
AC = f"ac lin 3 {CARRIER:g} {2 * CARRIER:g}"


def complex_columns(name, vectors):
    """Control lines that write each complex vector as its real and imaginary columns."""
    lines = "".join(f"let {vector}_re = real({vector})\nlet {vector}_im = imag({vector})\n" for vector in vectors)
    columns = " ".join(f"{vector}_re {vector}_im" for vector in vectors)
    return f"{lines}wrdata {name}.dat {columns}\n"


CONTROL_HEAD = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""


def _head(header, netlist, title):
    return f"* {title}\n.include {header}\n.include {netlist}\n"


# The source impedance, the extracted filter with the stub to the detector, and the detector
# during dump as its load. flush and gear are driven by the deck.
FILTER = f"""rsrcp srcp inp {SOURCE_OHMS:g}
rsrcn srcn inn {SOURCE_OHMS:g}
xfilter vdd 0 pd inp inn outp outn ph0 ph1 ph2 ph3 flush gear ib1 ib2 vcm vcm jamrel_filter
cs2p outp 0 4f
cs2n outn 0 4f
xdetector vdd 0 pd outp outn ibd ithr vdump vdd vint jamrel_detector
"""

# While the detector integrates, its gates float on their coupling capacitors and the 1 MOhm
# restore paths no longer load stage 2. For an AC run the switches are opened and each gate
# keeps its restored DC level through a 1 kH inductor, which is open at the carrier.
INTEGRATING = FILTER.replace("ibd ithr vdump vdd vint", "ibd ithr vdump 0 vint") + """lgate_low_p xdetector.gate_low_p xdetector.level1 1k
lgate_low_n xdetector.gate_low_n xdetector.level1 1k
lgate_up_p xdetector.gate_up_p ibd 1k
lgate_up_n xdetector.gate_up_n ibd 1k
"""

# The stage-2 load in each detector state, and the servo's gear: the detector dumps through the
# whole hold, where the servo is fast, and the macro decodes with the servo slow.
SETTINGS = {"integrating": ("integrating", "slow"), "dump": ("dump", "slow"), "hold": ("dump", "fast")}


def _logic(vdd, gear):
    """flush low and gear at its setting, each through 1 kOhm."""
    level = {"slow": vdd, "fast": 0}[gear]
    return f"vflush flushsrc 0 dc 0\nrflush flushsrc flush 1k\nvgear gearsrc 0 dc {level}\nrgear gearsrc gear 1k\n"


def _biased(vdd, vdump="vdump"):
    """Supply, pd low and the bias cell."""
    return f"vdd vdd 0 {vdd}\nvpd pd 0 0\nxbias vdd 0 pd ib1 ib2 ibd ithr vcm {vdump} jamrel_bias\n"


def _clocked(vdd, enable_us):
    """Supply, an enable edge, the 10 MHz clock through 1 kOhm with its rise 25 ns before the
    edge, the bias cell, and the clock generator with its phase-line wire loads."""
    phases = "".join(f"cph{k} ph{k} 0 13f\n" for k in range(4))
    return f"""vdd vdd 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} {enable_us:g}u {vdd} {enable_us + 0.002:g}u 0)
rpd pdsrc pd 1k
vclk clksrc 0 pulse(0 {vdd} {enable_us - 0.025:g}u 1n 1n 49n 100n)
rclk clksrc clk 1k
xbias vdd 0 pd ib1 ib2 ibd ithr vcm vdump jamrel_bias
xclkgen vdd 0 pd clk ph0 ph1 ph2 ph3 clk_logic rst_logic jamrel_clkgen
{phases}"""


def filter_ac_deck(header, netlist, vdd, setting):
    """The extracted filter, its phases held at DC, from the bias cell and loaded by the
    detector in one of its states, with the servo in one gear: gains from the source, each
    output's impedance with every path open and with each path closed in turn, and with ph0 and
    its capacitor's flush switch closed."""
    state, gear = SETTINGS[setting]
    load = {"dump": FILTER, "integrating": INTEGRATING}[state]
    phases = "".join(f"vph{k} ph{k} 0 dc 0\ncph{k} ph{k} 0 13f\n" for k in range(4))
    quantities = "let h1 = (v(xfilter.s1p) - v(xfilter.s1n))\nlet h2 = (v(outp) - v(outn))\n"
    out = []
    out.append(_head(header, netlist, "model: filter impedances with the mixer held"))
    out.append(_biased(vdd) + _logic(vdd, gear) + f"""{phases}vsrcp srcp 0 dc {INPUT_CM} ac 0.5
vsrcn srcn 0 dc {INPUT_CM} ac 0.5 180
{load}iinj1 xfilter.s1n xfilter.s1p dc 0 ac 0
iinj2 outn outp dc 0 ac 0
""")
    out.append(CONTROL_HEAD)

    def run(name, vector):
        return f"{AC}\nlet z = {vector}\n{complex_columns(f'{setting}_{name}', ['z'])}destroy all\n"

    # gains with every path open
    out.append(f"{AC}\n{quantities}{complex_columns(f'{setting}_gain', ['h1', 'h2'])}destroy all\n")
    out.append("alter vsrcp acmag=0\nalter vsrcn acmag=0\n")

    # output impedances, paths open and then one at a time
    for path in ["open"] + [f"ph{k}" for k in range(4)] + ["flush"]:
        if path == "flush":
            out.append(f"alter vph0 dc={vdd}\nalter vflush dc={vdd}\n")
        elif path != "open":
            out.append(f"alter vph{path[2]} dc={vdd}\n")
        out.append("alter iinj1 acmag=1\n")
        out.append(run(f"z1_{path}", "v(xfilter.s1p) - v(xfilter.s1n)"))
        out.append("alter iinj1 acmag=0\nalter iinj2 acmag=1\n")
        out.append(run(f"z2_{path}", "v(outp) - v(outn)"))
        out.append("alter iinj2 acmag=0\n")
        if path == "flush":
            out.append("alter vph0 dc=0\nalter vflush dc=0\n")
        elif path != "open":
            out.append(f"alter vph{path[2]} dc=0\n")
    out.append(".endc\n.end\n")
    return "".join(out)


def clkgen_deck(header, netlist, vdd):
    """The clock generator driving the extracted filter's phase lines from a 10 MHz clock."""
    return _head(header, netlist, "model: phase timing of the clock generator") + _clocked(vdd, 0.2) + f"""vinp inp 0 {INPUT_CM}
vinn inn 0 {INPUT_CM}
xfilter vdd 0 pd inp inn outp outn ph0 ph1 ph2 ph3 0 vdd ib1 ib2 vcm vcm jamrel_filter
{CONTROL_HEAD}option reltol=1e-3
tran 0.1n 1.3u 0.8u 0.2n
wrdata phases.dat v(ph0) v(ph1) v(ph2) v(ph3)
.endc
.end
"""


def detector_coupling_deck(header, netlist, vdd):
    """The detector during dump, fed from the source level through AC: its gates against its pins."""
    return _head(header, netlist, "model: detector coupling") + _biased(vdd) + f"""vinp inp vcm dc 0 ac 0.5
vinn inn vcm dc 0 ac 0.5 180
xdetector vdd 0 pd inp inn ibd ithr vdump vdd vint jamrel_detector
{CONTROL_HEAD}{AC}
let low = v(xdetector.gate_low_p) - v(xdetector.gate_low_n)
let up = v(xdetector.gate_up_p) - v(xdetector.gate_up_n)
{complex_columns("coupling", ["low", "up"])}.endc
.end
"""


def detector_sweep_deck(header, netlist, vdd, low, up):
    """The squarer's net current against the voltage at the detector's pins, its gates driven
    through their coupling ratios, and vint held at vdump by the dump switch."""
    return _head(header, netlist, "model: squarer transfer") + _biased(vdd, "vdump_bias") + f"""vsense vdump_bias vdump 0
vinp inp vcm 0
vinn inn vcm 0
xdetector vdd 0 pd inp inn ibd ithr vdump vdd vint jamrel_detector
vx x 0 0
elow_p xdetector.gate_low_p xdetector.level1 x 0 {low / 2:.6g}
elow_n xdetector.gate_low_n xdetector.level1 x 0 {-low / 2:.6g}
eup_p xdetector.gate_up_p ibd x 0 {up / 2:.6g}
eup_n xdetector.gate_up_n ibd x 0 {-up / 2:.6g}
{CONTROL_HEAD}dc vx {-SQUARER_RANGE} {SQUARER_RANGE + SQUARER_STEP / 2} {SQUARER_STEP}
let current = -i(vsense)
wrdata squarer.dat current
.endc
.end
"""


def integrator_deck(header, netlist, vdd):
    """The detector with no input, dump released at 2 us: the integrator's slope."""
    return _head(header, netlist, "model: integrator slope") + _biased(vdd) + f"""vinp inp vcm 0
vinn inn vcm 0
vdump dump 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
xdetector vdd 0 pd inp inn ibd ithr vdump dump vint jamrel_detector
{CONTROL_HEAD}tran 2n 5u 0 10n
let vcap = v(vint) - v(vdump)
wrdata integrator.dat vcap
.endc
.end
"""


def comparator_deck(header, netlist, vdd):
    """A slow ramp across the comparator about vdump, one decision a microsecond."""
    return _head(header, netlist, "model: comparator offset") + f"""vdd vdd 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
rpd pdsrc pd 1k
xbias vdd 0 pd ib1 ib2 ibd ithr vcm vdump jamrel_bias
vramp ramp 0 pwl(0 -4m 1u -4m 33u 4m)
bvinp vinp_src 0 v = v(vdump) + v(ramp)
rvinp vinp_src vinp 10k
rvinn vdump vinn 10k
vbit bitsrc 0 pulse(0 {vdd} 1u 2n 2n 0.5u 1u)
rbit bitsrc bitclk 1k
xcomparator vdd 0 pd bitclk vinp vinn q jamrel_comparator
cq q 0 3f
{CONTROL_HEAD}option reltol=1e-4
tran 1n 34u 0 5n
wrdata comparator.dat v(q) v(ramp)
.endc
.end
"""


def gain_deck(header, netlist, vdd, gap_ns, frequency=CARRIER, table="filter_gain"):
    """The extracted filter, a tone at 2 mV peak from the source, loaded by the detector during
    dump. The phases are pulses through 1 kOhm, each rising gap_ns after its quarter-period edge
    (mid-edge) and falling at the next, as the model's clock generator makes them from a 50%
    clock, so that the model and the filter see the same phases. gear rises as ctrl raises it
    after an enable edge."""
    rise = gap_ns - 0.5
    width = 50.0 - gap_ns - 1.0
    phases = "".join(f"vph{k} phs{k} 0 pulse(0 {vdd} {50 * k + rise:.4f}n 1n 1n {width:.4f}n 200n)\n"
                     f"rph{k} phs{k} ph{k} 1k\ncph{k} ph{k} 0 13f\n" for k in range(4))
    return _head(header, netlist, "model: in-band gain of the extracted filter") + f"""vdd vdd 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
rpd pdsrc pd 1k
xbias vdd 0 pd ib1 ib2 ibd ithr vcm vdump jamrel_bias
vflush flushsrc 0 dc 0
rflush flushsrc flush 1k
vgear gearsrc 0 pwl(0 0 {GEAR_US + 0.5:g}u 0 {GEAR_US + 0.502:g}u {vdd})
rgear gearsrc gear 1k
{phases}bsrcp srcp 0 v = {INPUT_CM} + 1m * sin(2 * pi * {frequency:.9g} * time + 0.65)
bsrcn srcn 0 v = {INPUT_CM} - 1m * sin(2 * pi * {frequency:.9g} * time + 0.65)
{FILTER}{CONTROL_HEAD}save v(outp) v(outn)
* Device bypass is left off: with KLU it moved this gain by 0.56 dB at tt.
option reltol=1e-3
tran 1n 60.5u 9u 5n
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
wrdata {table}.dat out
.endc
.end
"""


# Runs

def ngspice(folder, name, deck):
    """Write a deck into folder and run it; a run that fails or prints an error raises."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines() if line.lower().startswith("error") or "fatal" in line.lower()]
    if result.returncode != 0 or failed:
        raise MeasureError(f"ngspice failed on {name}.sp: {failed[:3] or result.returncode}")
    return log


def filter_params(folder, setting):
    """Stage parameters from filter_ac_deck's tables of one setting. Each capacitor is seen
    through two phases, one of each polarity, and takes the mean of the two."""
    gains, frequency = read_complex(folder / f"{setting}_gain.dat", ["h1", "h2"])
    frequency = float(frequency[0])
    impedance = {}
    for stage in (1, 2):
        for path in ["open"] + [f"ph{k}" for k in range(4)] + ["flush"]:
            values, _ = read_complex(folder / f"{setting}_z{stage}_{path}.dat", ["z"])
            impedance[stage, path] = complex(values["z"][0])

    params = {}
    for stage in (1, 2):
        rout, cp = node_params(frequency, impedance[stage, "open"])
        params[f"STAGE{stage}_ROUT"] = rout
        params[f"STAGE{stage}_CP"] = cp
        seen = []
        for k in range(4):
            rsw, cn = path_params(frequency, impedance[stage, f"ph{k}"], impedance[stage, "open"])
            params[f"STAGE{stage}_RSW{k}"] = rsw
            seen.append(cn)
        params[f"STAGE{stage}_C0"] = (seen[0] + seen[2]) / 2
        params[f"STAGE{stage}_C1"] = (seen[1] + seen[3]) / 2
        params[f"STAGE{stage}_RFLUSH"] = flush_resistance(frequency, impedance[stage, "flush"],
                                                          impedance[stage, "open"], params[f"STAGE{stage}_RSW0"])

    # stage 1 from the source, stage 2 from stage 1's output
    h1 = complex(gains["h1"][0])
    h2 = complex(gains["h2"][0])
    params["STAGE1_GM"] = transconductance(h1, impedance[1, "open"])
    params["STAGE2_GM"] = transconductance(h2 / h1, impedance[2, "open"])
    return params


def clkgen_params(folder, vdd):
    table = measure.read_table(folder / "phases.dat", ["time"] + [f"v(ph{k})" for k in range(4)])
    phases = [table[f"v(ph{k})"] for k in range(4)]
    mean, low, high = phase_gaps(table["time"], phases, vdd / 2, 0.8e-6)
    return {"CLOCK_GAP_NS": mean * 1e9}, (low * 1e9, high * 1e9)


def detector_coupling(folder):
    values, _ = read_complex(folder / "coupling.dat", ["low", "up"])
    return abs(complex(values["low"][0])), abs(complex(values["up"][0]))


def squarer_table(folder):
    """The sweep's first point and step, its currents, and the current at zero input."""
    table = measure.read_table(folder / "squarer.dat", ["v-sweep", "current"])
    x = table["v-sweep"]
    expected = np.arange(-SQUARER_RANGE, SQUARER_RANGE + SQUARER_STEP / 2, SQUARER_STEP)
    if len(x) != len(expected) or np.max(np.abs(x - expected)) > 1e-9:
        raise MeasureError("the squarer sweep does not hold the expected points")
    currents = [float(value) for value in table["current"]]
    return float(x[0]), SQUARER_STEP, currents, currents[int(np.argmin(np.abs(x)))]


def integrator_params(folder, zero_current):
    table = measure.read_table(folder / "integrator.dat", ["time", "vcap"])
    return integrator_capacitance(zero_current, table["time"], table["vcap"], 2.5e-6, 4.5e-6)


def comparator_offset(folder, vdd):
    table = measure.read_table(folder / "comparator.dat", ["time", "v(q)", "v(ramp)"])
    edges = np.arange(1e-6, 33.5e-6, 1e-6)
    ramp = np.interp(edges, table["time"], table["v(ramp)"])
    decisions = [measure.logic_level(float(np.interp(edge + 0.4e-6, table["time"], table["v(q)"])), vdd) for edge in edges]
    if None in decisions:
        raise MeasureError("a comparator decision is neither low nor high")
    return first_flip(ramp[1:], decisions[1:])
