"""Phase margin of the sampled-data loop from measured block gains."""

import math
import sys
from pathlib import Path


from frolock import loopgain, search, spice
from frolock.benches.pn_inband import REFERENCE_PERIOD, gsel_sources, measure_detector


def frozen_state():
    """KVCO (Hz/V) and gsel of the frozen band-select state."""
    state = search.vco_state()
    print(f"# KVCO and gsel from oscillator runs near the frozen state: band {state.band}, "
          f"vctrl code {state.preset}", flush=True)
    return state.kvco, state.gsel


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


def measure_filter(folder):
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
    spice.run(deck, folder, "filter")
    data = spice.read_wrdata(Path(folder) / "filter.txt", ["real", "imag"])
    return loopgain.fit_filter(data["x"], data["real"] + 1j * data["imag"])


def main():
    folder = spice.work_folder()
    kvco, gsel = frozen_state()

    print("running the phase-stepped detector transient", flush=True)
    detector = measure_detector(folder, gsel)
    print("running the gm sweep", flush=True)
    gm = measure_gm(folder, gsel, detector["common_mode"])
    print("running the loop filter .ac", flush=True)
    r, c1, c2 = measure_filter(folder)

    # hold starts when the slave has settled on the new sample
    loop = loopgain.SampledLoop(detector["kpd"], gm, r, c1, c2, kvco, REFERENCE_PERIOD, detector["delay"])
    crossover, margin = loop.margin()

    print(f"kpd_v_per_rad = {detector['kpd']:.4f}")
    print(f"gm_us = {gm * 1e6:.3f}")
    print(f"gsel = {gsel}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"r_kohm = {r / 1e3:.3f}")
    print(f"c1_pf = {c1 * 1e12:.3f}")
    print(f"c2_pf = {c2 * 1e12:.4f}")
    print(f"zero_mhz = {1 / (2 * math.pi * r * c1) / 1e6:.4f}")
    print(f"pole_mhz = {(c1 + c2) / (2 * math.pi * r * c1 * c2) / 1e6:.3f}")
    print(f"hold_delay_ns = {(detector['delay'] + REFERENCE_PERIOD / 2) * 1e9:.2f}")
    print(f"fc_mhz = {crossover / 1e6:.3f}")
    print(f"pm_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"loopgain failed: {error}", file=sys.stderr)
        sys.exit(1)
