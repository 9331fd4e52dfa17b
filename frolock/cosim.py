"""band_select's own RTL in the ngspice run, through d_cosim and Icarus."""

import subprocess
from dataclasses import dataclass

import numpy as np

from frolock import measure, spice
from frolock.design import T_REF

RTL = spice.PROJECT_ROOT / "rtl" / "band_select.sv"
WRAPPER = spice.PROJECT_ROOT / "benches" / "band_select_cosim.sv"
TOP = "band_select_cosim"
PROGRAM = "band_select.vvp"

BAND_BITS = 4
PRESET_BITS = 8
GSEL_BITS = 4

# Clock to output of the logic, detection of its inputs, and the edges of its drivers
LOGIC_DELAY = 500e-12
SENSE_DELAY = 1e-12
DRIVE_EDGE = 200e-12
INVERTER_DELAY = 1e-12
DRIVE_RESISTANCE = 50
# Icarus needs a reset edge after t = 0, and until it comes d_cosim reports the unreset flops
# as unknown, so rst_n falls at the first instant of the run.
RESET_EDGE = 2e-12
# rst_n rises this long before the logic's first REF edge, a quarter period clear of any edge
RELEASE_LEAD = T_REF / 4
# logic levels as fractions of VDD
LOGIC_LOW = 0.1
LOGIC_HIGH = 0.9

SAVE = ("ref", "preset_on", "div_en", "released", "done")
# d_cosim and the Icarus shim report these as notes and carry on with a dead logic block
FAULTS = ("mismatched XSPICE/co-simulator", "d_cosim failed", "Cannot open", "can not be reused",
          "Icarus shim failed", "no entry function")


class LogicError(RuntimeError):
    pass


def bit_names(name, width):
    return [f"{name}{index}" for index in reversed(range(width))]


# one input vector and one output vector, most significant bit first, as the wrapper orders them
INPUTS = (["ref", "rst_n", "start", "manual", "alt_up", "div_out", "released"]
          + bit_names("band_in", BAND_BITS) + bit_names("preset_in", PRESET_BITS)
          + bit_names("gsel_in", GSEL_BITS))
OUTPUTS = (bit_names("b", BAND_BITS) + bit_names("p", PRESET_BITS) + bit_names("g", GSEL_BITS)
           + ["preset_on", "div_en", "done"])
CODE_PINS = OUTPUTS[:-3]
# preset_on reaches its pin through 50 ohm, as the release request always has. The codes and
# div_en reach theirs straight from the bridge, as from the static sources of the runs that plan
# the lock, because the bank's switch gates ride the tank through any source resistance: 50 ohm
# on b3..b0 moved the tank by +1090 ppm in a 14 ns run of the top cell at tt, band 7.
RESISTIVE_PINS = ("preset_on",)
# inputs from the circuit; the others come from the host
CIRCUIT_INPUTS = ("ref", "div_out", "released")


@dataclass
class Plan:
    band: int
    preset: int
    gsel: int
    alt_up: bool
    request_edge: float

    @property
    def first_edge(self):
        return self.request_edge - T_REF

    @property
    def reset_release(self):
        return self.first_edge - RELEASE_LEAD


def plan(band, preset, gsel, alt_up, request_edge):
    """Manual-mode run whose second REF edge after reset, the request, is request_edge."""
    for name, value, width in (("band", band, BAND_BITS), ("preset", preset, PRESET_BITS),
                               ("gsel", gsel, GSEL_BITS)):
        if not isinstance(value, (int, np.integer)) or not 0 <= value < (1 << width):
            raise LogicError(f"{name} code {value!r} does not fit {width} bits")
    result = Plan(int(band), int(preset), int(gsel), bool(alt_up), float(request_edge))
    if result.reset_release < RESET_EDGE + DRIVE_EDGE:
        raise LogicError(f"a request at {request_edge * 1e9:.3f} ns leaves no time for the reset before "
                         f"rst_n rises at {result.reset_release * 1e9:.3f} ns")
    return result


def reset_levels(run):
    """Level of each output from the operating point on: the host's codes, preset_on high."""
    codes = (run.band << (PRESET_BITS + GSEL_BITS)) | (run.preset << GSEL_BITS) | run.gsel
    width = BAND_BITS + PRESET_BITS + GSEL_BITS
    bits = [(codes >> (width - 1 - index)) & 1 for index in range(width)]
    return dict(zip(OUTPUTS, bits + [1, 0, 0]))


def polarity(run):
    """The wrapper's POLARITY parameter: a 1 for every output that is high at the operating point."""
    levels = reset_levels(run)
    value = 0
    for name in OUTPUTS:
        value = (value << 1) | levels[name]
    return value


def compile_logic(folder, run):
    """Compile band_select and its wrapper into the run's folder, with this run's polarity."""
    for source in (RTL, WRAPPER):
        if not source.is_file():
            raise LogicError(f"missing logic source {source}")
    target = folder / PROGRAM
    target.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", f"-P{TOP}.POLARITY={len(OUTPUTS)}'d{polarity(run)}",
               "-o", str(target), str(RTL), str(WRAPPER)]
    print(f"iverilog {target.name}", flush=True)
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError as error:
        raise LogicError("iverilog is not installed") from error
    if result.returncode != 0 or not target.is_file():
        raise LogicError(f"iverilog failed:\n{result.stdout}")
    return target


def deck_lines(run, vdd):
    """Host sources, bridges and the logic, driving the top cell's band-select pins."""
    levels = reset_levels(run)
    release = run.reset_release
    lines = [f"vhost_rst_n host_rst_n 0 pwl(0 {vdd} {RESET_EDGE / 2:.6e} {vdd} {RESET_EDGE:.6e} 0 "
             f"{release:.6e} 0 {release + DRIVE_EDGE:.6e} {vdd})",
             "vhost_start host_start 0 0",
             f"vhost_manual host_manual 0 {vdd}",
             f"vhost_alt_up host_alt_up 0 {vdd if run.alt_up else 0}"]
    codes = dict(zip(bit_names("band_in", BAND_BITS), format(run.band, f"0{BAND_BITS}b")))
    codes.update(zip(bit_names("preset_in", PRESET_BITS), format(run.preset, f"0{PRESET_BITS}b")))
    codes.update(zip(bit_names("gsel_in", GSEL_BITS), format(run.gsel, f"0{GSEL_BITS}b")))
    lines += [f"vhost_{name} host_{name} 0 {vdd if bit == '1' else 0}" for name, bit in codes.items()]

    # logic between its input and output bridges
    sensed = " ".join(name if name in CIRCUIT_INPUTS else f"host_{name}" for name in INPUTS)
    digital_in = " ".join(f"logic_in_{name}" for name in INPUTS)
    digital_out = " ".join(f"logic_{name}" for name in OUTPUTS)
    lines += [f"asense [{sensed}] [{digital_in}] band_select_sense",
              f"alogic [{digital_in}] [{digital_out}] band_select_logic",
              f".model band_select_sense adc_bridge in_low={vdd / 2} in_high={vdd / 2} "
              f"rise_delay={SENSE_DELAY:.0e} fall_delay={SENSE_DELAY:.0e}",
              f'.model band_select_logic d_cosim simulation="ivlng" sim_args=["{PROGRAM}"] '
              f"delay={LOGIC_DELAY:.0e}"]

    # d_cosim holds its outputs at 0 through the operating point, so an output that is high
    # there leaves the logic inverted and an XSPICE inverter, which the operating point does
    # evaluate, turns it back. An inverting dac_bridge cannot stand in for the inverter: with
    # out_low above out_high it steps instead of ramping and runs away after an unknown.
    for name in OUTPUTS:
        source = f"logic_{name}"
        if levels[name]:
            lines.append(f"ainvert_{name} {source} {source}_inverted band_select_invert")
            source += "_inverted"
        node = f"{name}_drive" if name in RESISTIVE_PINS else name
        lines.append(f"adrive_{name} [{source}] [{node}] band_select_drive")
    lines += [f"rdrive_{name} {name}_drive {name} {DRIVE_RESISTANCE}" for name in RESISTIVE_PINS]
    lines += [f".model band_select_invert d_inverter rise_delay={INVERTER_DELAY:.0e} "
              f"fall_delay={INVERTER_DELAY:.0e}",
              f".model band_select_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} "
              f"t_rise={DRIVE_EDGE:.0e} t_fall={DRIVE_EDGE:.0e}"]
    return lines


def control_lines():
    """Lines ahead of the transient: the step control of the runs without the logic."""
    # ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device is in it,
    # which would put this run on another time-step control than the runs that plan it
    return ["set xtrtol=7"]


def pin_lines():
    """Lines after the transient that print each code pin's lowest and highest voltage."""
    lines = []
    for name in CODE_PINS:
        lines += [f"meas tran {name}_lowest min v({name})", f"meas tran {name}_highest max v({name})"]
    lines.append("print " + " ".join(f"{name}_lowest {name}_highest" for name in CODE_PINS))
    return lines


def check_log(log_text):
    for fault in FAULTS:
        if fault in log_text:
            line = next(line for line in log_text.splitlines() if fault in line)
            raise LogicError(f"d_cosim: {line.strip()}")


def check_pins(values, run, vdd):
    """Every code pin held the host's code for the whole run."""
    levels = reset_levels(run)
    for name in CODE_PINS:
        try:
            lowest, highest = values[f"{name}_lowest"], values[f"{name}_highest"]
        except KeyError as error:
            raise LogicError(f"the run printed no extremes of pin {name}") from error
        if levels[name] and lowest < LOGIC_HIGH * vdd:
            raise LogicError(f"pin {name} fell to {lowest:.3f} V while its code bit is 1")
        if not levels[name] and highest > LOGIC_LOW * vdd:
            raise LogicError(f"pin {name} rose to {highest:.3f} V while its code bit is 0")


@dataclass
class Acted:
    request_edge: float
    request: float
    released: float
    done_edge: float
    edges_to_done: int

    def figures(self):
        return {
            "request_edge_ns": self.request_edge * 1e9,
            "request_after_ns": (self.request - self.request_edge) * 1e9,
            "request_to_done_edges": self.edges_to_done,
        }


def evidence(time, data, vdd, run):
    """What the logic did in the run, from the pins: the request at the planned REF edge,
    the divider held off, the guard's release and done after it."""
    time = np.asarray(time, dtype=float)
    for name in SAVE:
        if name not in data or np.size(data[name]) != time.size or time.size < 2:
            raise measure.MeasurementError(f"the logic's waveform {name} is missing or garbled")
    level = vdd / 2
    ref_edges = measure.crossings(time, data["ref"], level=level)

    # preset_on high from the start, one fall just after the planned edge
    preset_on = np.asarray(data["preset_on"], dtype=float)
    falls = measure.crossings(time, preset_on, rising=False, level=level)
    if np.any(preset_on[time <= run.request_edge] < LOGIC_HIGH * vdd):
        raise measure.MeasurementError("preset_on was not held high up to the planned request edge")
    if falls.size != 1:
        raise measure.MeasurementError(f"preset_on fell {falls.size} times, not once")
    request = falls[0]
    before = ref_edges[ref_edges < request]
    if before.size == 0 or abs(before[-1] - run.request_edge) > T_REF / 4:
        raise measure.MeasurementError(f"preset_on fell at {request * 1e9:.3f} ns, not after the planned "
                                       f"REF edge at {run.request_edge * 1e9:.3f} ns")
    request_edge = before[-1]
    if np.any(preset_on[time > request + DRIVE_EDGE] > LOGIC_LOW * vdd):
        raise measure.MeasurementError("preset_on did not stay low after the request")

    # divider held off for the whole run
    div_en = np.asarray(data["div_en"], dtype=float)
    if np.max(div_en) > LOGIC_LOW * vdd:
        raise measure.MeasurementError(f"div_en rose to {np.max(div_en):.3f} V in manual mode")

    # release by the guard, then done at a later REF edge
    rises = measure.crossings(time, data["released"], level=level)
    rises = rises[rises > request]
    if rises.size == 0:
        raise measure.MeasurementError("released never rose after the request")
    released = rises[0]
    done = np.asarray(data["done"], dtype=float)
    done_rises = measure.crossings(time, done, level=level)
    if done[0] > LOGIC_LOW * vdd or done_rises.size != 1:
        raise measure.MeasurementError(f"done rose {done_rises.size} times from low, not once")
    done_edges = ref_edges[ref_edges < done_rises[0]]
    if done_edges.size == 0 or done_edges[-1] < released:
        raise measure.MeasurementError("done rose before the logic could see released")
    done_edge = done_edges[-1]
    edges = int(np.sum((ref_edges > request_edge) & (ref_edges <= done_edge)))
    return Acted(request_edge, request, released, done_edge, edges)
