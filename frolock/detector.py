"""Detector, transconductor and filter runs shared by the loop benches."""

import math
import re
from pathlib import Path

import numpy as np

from frolock import inband, loopgain, search, spice
from frolock.design import F_TARGET, STEP_PS, T_REF

TANK_FREQUENCY = F_TARGET
REFERENCE_PERIOD = T_REF
TIME_STEP = STEP_PS * 1e-12
PHASES = 16
WARM_UP_CYCLES = 2


def oscillator_state():
    """Band, vctrl, KVCO, gsel and tank amplitude of the frozen state, from oscillator runs."""
    state = search.vco_state()
    print(f"# KVCO, gsel and tank amplitude from oscillator runs near the frozen state: band "
          f"{state.band}, vctrl {state.vctrl:.4f} V", flush=True)
    return state


def gsel_sources(gsel):
    """Static sources on nets g3 to g0 for one gsel code."""
    if not 0 <= gsel <= 15:
        raise ValueError(f"gsel {gsel} is outside 0 to 15")
    return "\n".join(f"vg{bit} g{bit} 0 " + ("{vdd}" if (gsel >> bit) & 1 else "0")
                     for bit in (3, 2, 1, 0))


def detector_deck(gsel, amplitude):
    """Tank-like drive, reference slipping by 1/PHASES of a tank cycle every period."""
    slip = 1.0 / (TANK_FREQUENCY * PHASES)
    cycles = WARM_UP_CYCLES + PHASES + 1
    stop = 1e-9 + cycles * (REFERENCE_PERIOD + slip)
    return f"""* detector gain, phase-stepped reference
{spice.header_includes()}{spice.TRANSIENT_OPTIONS}
vdd vdd 0 {{vdd}}
vss vss 0 0

* tank drive about VDD through 100 ohm a side
vtp tp 0 sin({{vdd}} {amplitude / 2} {TANK_FREQUENCY})
vtn tn 0 sin({{vdd}} {-amplitude / 2} {TANK_FREQUENCY})
rtp tp vp 100
rtn tn vn 100

* reference through 50 ohm, 200 ps edges, its period longer by {slip * 1e12:.3f} ps
vref refs 0 pulse(0 {{vdd}} 1n 200p 200p {REFERENCE_PERIOD / 2 - 200e-12} {REFERENCE_PERIOD + slip})
rref refs ref 50
ven en 0 pwl(0 0 0.5n 0 0.7n {{vdd}})

xmsspd vp vn ref held_p held_n en vdd vss msspd
{gsel_sources(gsel)}
xgm held_p held_n icp g3 g2 g1 g0 en vdd vss gm
vcp icp 0 {{0.64*vdd}}

.control
set num_threads=1
save v(held_p) v(held_n) v(xmsspd.hold_ap) v(xmsspd.hold_an) v(xmsspd.hold_bp) v(xmsspd.hold_bn) i(vdd)
tran {TIME_STEP} {stop} 0 {TIME_STEP}
wrdata detector.txt v(held_p) v(held_n) v(xmsspd.hold_ap) v(xmsspd.hold_an) v(xmsspd.hold_bp) v(xmsspd.hold_bn) i(vdd)
.endc
.end
"""


def measure_detector(folder, gsel, amplitude):
    """Kpd (V/rad) at the gm input from one phase-stepped transient, with what else it shows."""
    spice.run(detector_deck(gsel, amplitude), folder, "detector")
    names = ["held_p", "held_n", "hold_ap", "hold_an", "hold_bp", "hold_bn", "supply"]
    waves = spice.read_wrdata(Path(folder) / "detector.txt", names)
    time = waves["x"]
    held = waves["held_p"] - waves["held_n"]
    slip = 1.0 / (TANK_FREQUENCY * PHASES)
    period = REFERENCE_PERIOD + slip

    # read each sample just before the next reference edge
    phases, values, masters, delays = [], [], [], []
    for cycle in range(WARM_UP_CYCLES, WARM_UP_CYCLES + PHASES):
        edge = 1e-9 + 100e-12 + cycle * period
        read = edge + period - 0.3e-9
        phases.append((2 * math.pi * TANK_FREQUENCY * edge) % (2 * math.pi))
        values.append(np.interp(read, time, held))

        # the holding master stays still over a quarter tank cycle, the tracking one does not
        quarter = 0.25 / TANK_FREQUENCY
        held_masters = []
        for side in ("a", "b"):
            master = waves[f"hold_{side}p"] - waves[f"hold_{side}n"]
            held_masters.append((abs(np.interp(read, time, master) - np.interp(read - quarter, time, master)),
                                 np.interp(read, time, master)))
        masters.append(min(held_masters)[1])

        # take the area above the normalised step as the slave's settling delay
        window = (time >= edge) & (time <= read)
        start, final = np.interp(edge, time, held), values[-1]
        if abs(final - start) > 0.05:
            share = (final - held[window]) / (final - start)
            delays.append(np.trapezoid(np.clip(share, 0, None), time[window]))
    phases, values, masters = np.array(phases), np.array(values), np.array(masters)

    kpd, rising, falling, residual = inband.detector_gain(phases, values)
    follower_gain = np.polyfit(masters, values, 1)[0]
    settled = time > 1e-9 + WARM_UP_CYCLES * period
    supply = -np.trapezoid(waves["supply"][settled], time[settled]) / (time[settled][-1] - time[settled][0])
    if not delays:
        raise spice.SimulationError("no reference cycle stepped the slave far enough to time it")
    return {
        "kpd": kpd, "rising": rising, "falling": falling, "residual": residual,
        "follower_gain": follower_gain, "delay": float(np.median(delays)),
        "common_mode": float(np.mean(waves["held_p"][settled] + waves["held_n"][settled]) / 2),
        "supply": supply, "phases": phases, "values": values,
        "skew": inband.master_skew(phases, values, TANK_FREQUENCY),
    }


def hold_capacitor(netlist_text):
    """Width and length (um) of the MIM on master A's hold node, schematic or extracted."""
    match = re.search(r"^X\S*\s+hold_ap\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$",
                      netlist_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise spice.SimulationError("no MIM on hold_ap in the netlist")
    sizes = dict(re.findall(r"\b([wl])=([0-9.eE+-]+)", match.group(1), re.IGNORECASE))
    if set(sizes) != {"w", "l"}:
        raise spice.SimulationError(f"the hold MIM's w and l are not both given: {match.group(0)}")
    return float(sizes["w"]), float(sizes["l"])


def noise_deck(gsel, width, length):
    return f"""* detector follower and gm noise
{spice.header_includes()}
vdd vdd 0 {{vdd}}
vss vss 0 0

* tank at rest, reference low, one master holding and copied to the slave
rtp vdd vp 100
rtn vdd vn 100
rref ref 0 50
ven en 0 {{vdd}}
xmsspd vp vn ref held_p held_n en vdd vss msspd
* every node of the toggle's two latches, so that the operating point cannot settle between states
.nodeset v(xmsspd.q)=0 v(xmsspd.qb)={{vdd}} v(xmsspd.sa)={{vdd}} v(xmsspd.ma)={{vdd}} v(xmsspd.mb)=0

* input source in series with the gm input, gm into a noiseless load
vtest held_p gm_p dc 0 ac 1
{gsel_sources(gsel)}
xgm gm_p held_n icp g3 g2 g1 g0 en vdd vss gm
rload icp bias 1e6 noisy=0
vbias bias 0 {{0.64*vdd}}

* copy of the hold capacitor, for its value at this corner
xcprobe cprobe 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}
iprobe 0 cprobe dc 0 ac 1
rprobe cprobe 0 1e12 noisy=0

.control
set num_threads=1
op
let gate_a_level = v(xmsspd.gate_a)
let gate_sa_level = v(xmsspd.gate_sa)
let gate_b_level = v(xmsspd.gate_b)
let gate_sb_level = v(xmsspd.gate_sb)
print gate_a_level gate_sa_level gate_b_level gate_sb_level
ac lin 1 1meg 1meg
let hold_cap = 1/(2*pi*1e6*mag(v(cprobe)))
print hold_cap
noise v(icp) vtest dec 20 1k 10meg
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
"""


def measure_noise(folder, gsel, offset):
    netlist = Path(spice.environment("SIGNOFF_NETLIST")).read_text()
    width, length = hold_capacitor(netlist)
    log = spice.run(noise_deck(gsel, width, length), folder, "noise")
    values = spice.prints(log)
    if "hold_cap" not in values:
        raise spice.SimulationError("hold capacitance not printed")
    # accept either master holding, because the toggle's operating point may land in both
    vdd = spice.corner_vdd()
    holding = []
    for master in ("a", "b"):
        gate = values.get(f"gate_{master}_level")
        slave = values.get(f"gate_s{master}_level")
        if gate is None or slave is None:
            raise spice.SimulationError("sampler gate levels not printed")
        if gate > 0.8 * vdd and slave < 0.2 * vdd:
            holding.append(master)
    if len(holding) != 1:
        raise spice.SimulationError("noise operating point does not have one master holding "
                                    "and copied to the slave")
    spectrum = spice.read_wrdata(Path(folder) / "noise.txt", ["inoise"])
    density = float(np.interp(math.log10(offset), np.log10(spectrum["x"]), spectrum["inoise"]))
    return {"hold_cap": values["hold_cap"], "density": density ** 2}


def measure_gm(folder, gsel, common_mode):
    deck = f"""* gm slope at the frozen gsel
{spice.header_includes()}
vdd vdd 0 {{vdd}}
vss vss 0 0
ven en 0 {{vdd}}
vip inp 0 {common_mode}
vin inn 0 {common_mode}
vo out 0 {{0.64*vdd}}
{gsel_sources(gsel)}
xgm inp inn out g3 g2 g1 g0 en vdd vss gm
.control
set num_threads=1
dc vip {common_mode - 0.01} {common_mode + 0.01} 0.01
wrdata gm.txt i(vo)
.endc
.end
"""
    spice.run(deck, folder, "gm")
    sweep = spice.read_wrdata(Path(folder) / "gm.txt", ["current"])
    if sweep["x"].size != 3:
        raise spice.SimulationError(f"gm sweep has {sweep['x'].size} points, expected 3")
    return (sweep["current"][2] - sweep["current"][0]) / 0.02


def fit_impedance(deck, folder, name):
    """Run an .ac deck that writes v(vctrl) to NAME.txt for a unit current, and fit R, C1, C2 and
    the shunt conductance to it."""
    spice.run(deck, folder, name)
    data = spice.read_wrdata(Path(folder) / f"{name}.txt", ["real", "imag"])
    return loopgain.fit_filter(data["x"], data["real"] + 1j * data["imag"])


def measure_filter(folder):
    """R, C1, C2 and shunt conductance of loop_filter alone, vctrl biased through 1e12 ohm."""
    deck = f"""* loop filter impedance
{spice.header_includes()}
vdd vdd 0 {{vdd}}
vss vss 0 0
vpreset preset_on 0 0
iin 0 iin dc 0 ac 1
rbias vctrl bias 1e12 noisy=0
vbias bias 0 {{0.64*vdd}}
vtap tap 0 {{0.64*vdd}}
xfilter iin vctrl tap preset_on vdd vss loop_filter
.control
set num_threads=1
ac dec 20 1k 50meg
wrdata filter.txt real(v(vctrl)) imag(v(vctrl))
.endc
.end
"""
    return fit_impedance(deck, folder, "filter")


# Nets that carry gm's current to the varactor gates, in the top cell and in the oscillator
LOAD_NETS = {"frolock": {"icp", "vctrl", "tap"}, "vco": {"vctrl"}}
# Nets of those lines that the impedance deck drives from sources
DRIVEN_NETS = ({"vdd", "vss", "en", "held_p", "held_n", "preset_tie", "p", "n"}
               | {f"g{bit}" for bit in range(4)} | {f"p{bit}" for bit in range(8)})


def load_lines(top_text, vco_text):
    """Lines of the top cell and the oscillator that touch the nets from gm to the varactor.

    The oscillator instance is taken through its own lines, and a line with a net that the
    deck does not drive fails, so the deck follows the top cell's wiring or stops."""
    chosen = []
    for cell, text in (("frolock", top_text), ("vco", vco_text)):
        for line in spice.subckt_lines(text, cell):
            nets, subckt = spice.line_nets(line)
            if subckt == "vco" or not nets & LOAD_NETS[cell]:
                continue
            loose = nets - DRIVEN_NETS - LOAD_NETS["frolock"]
            if loose:
                raise spice.SimulationError(f"no source for net {sorted(loose)[0]} of {line.split()[0]} in {cell}")
            chosen.append(line)
    names = [line.split()[0].lower() for line in chosen]
    for needed in ("xgm", "xfilter", "xvaractor"):
        if needed not in names:
            raise spice.SimulationError(f"{needed} does not reach the nets from gm to the varactor")
    return chosen


def load_deck(vctrl, preset, gsel, common_mode, name="load"):
    """.ac of vctrl for a current into gm's output, with every load the top cell puts on it.

    The tie is open, gm's inputs sit at the detector's common mode, the tank nodes at their
    DC level, and vctrl is held at its locked level through a choke whose resonance with the
    filter lies far under the sweep."""
    lines = load_lines((spice.PROJECT_ROOT / "cells" / "frolock.spice").read_text(),
                       (spice.PROJECT_ROOT / "cells" / "vco.spice").read_text())
    codes = "\n".join(f"vp{bit} p{bit} 0 " + ("{vdd}" if (preset >> bit) & 1 else "0") for bit in range(8))
    body = "\n".join(lines)
    return f"""* impedance that gm drives at vctrl
{spice.header_includes()}
vdd vdd 0 {{vdd}}
vss vss 0 0
ven en 0 {{vdd}}
vtie preset_tie 0 0
vheld_p held_p 0 {common_mode}
vheld_n held_n 0 {common_mode}
vtank_p p vdd 0
vtank_n n vdd 0
{gsel_sources(gsel)}
{codes}
{body}
vhold hold 0 {vctrl}
lhold hold vctrl 1e14
iac 0 icp dc 0 ac 1
.control
set num_threads=1
ac dec 20 1k 50meg
wrdata {name}.txt real(v(vctrl)) imag(v(vctrl))
.endc
.end
"""


def measure_load(folder, vctrl, preset, gsel, common_mode, name="load"):
    """R, C1, C2 and shunt conductance that gm drives in the circuit, fitted to an .ac at this
    vctrl: C2 holds the varactor's gates and the wiring on vctrl, the shunt gm's own output."""
    return fit_impedance(load_deck(vctrl, preset, gsel, common_mode, name), folder, name)


def measure_gm_limit(folder, gsel, common_mode, output, span=0.8):
    """Output current (A) of gm at the frozen gsel with its input driven span V either way.

    The two inputs move in opposite directions about the common mode, so neither leaves the
    range the slave can reach. Returns the currents at +span and -span."""
    deck = f"""* gm current limit at the frozen gsel
{spice.header_includes()}
vdd vdd 0 {{vdd}}
vss vss 0 0
ven en 0 {{vdd}}
vcm mid 0 {common_mode}
vip inp mid 0
ein inn mid inp mid -1
vo out 0 {output}
{gsel_sources(gsel)}
xgm inp inn out g3 g2 g1 g0 en vdd vss gm
.control
set num_threads=1
dc vip {-span / 2} {span / 2} 0.005
wrdata gm_limit.txt i(vo)
.endc
.end
"""
    spice.run(deck, folder, "gm_limit")
    sweep = spice.read_wrdata(Path(folder) / "gm_limit.txt", ["current"])
    drive, current = 2 * sweep["x"], sweep["current"]
    if drive.size < 21 or abs(drive[0] + span) > 1e-6 or abs(drive[-1] - span) > 1e-6:
        raise spice.SimulationError(f"gm limit sweep holds {drive.size} points from {drive[0]:.3f} V")
    return current_limits(drive, current)


def current_limits(drive, current):
    """Currents at both ends of a DC sweep through zero drive.

    The slope at each end must have fallen under a tenth of the slope at zero, or the sweep
    has not reached the limit."""
    drive, current = np.asarray(drive, float), np.asarray(current, float)
    slope = np.gradient(current, drive)
    centre = float(np.interp(0.0, drive, slope))
    if not centre > 0:
        raise spice.SimulationError(f"gm slope {centre:.3e} S at zero drive is not positive")
    for end in (slope[:3], slope[-3:]):
        if np.max(np.abs(end)) > 0.1 * centre:
            raise spice.SimulationError("gm has not reached its current limit at the sweep's ends")
    positive, negative = float(current[-1]), float(current[0])
    if not (positive > 0 > negative):
        raise spice.SimulationError(f"gm limits {positive:.3e} and {negative:.3e} A do not straddle zero")
    return positive, negative


def symmetric_limit(positive, negative):
    """Smaller magnitude of gm's sourcing and sinking limits, for a model that clamps both alike."""
    if not (positive > 0 > negative):
        raise spice.SimulationError(f"gm limits {positive:.3e} and {negative:.3e} A do not straddle zero")
    return min(positive, -negative)

