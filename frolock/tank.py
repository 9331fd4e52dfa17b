"""Tank loads and the oscillator's operating state."""

DIVIDER_RUNNING = """\
* Divider running into a flip-flop on its own supply, enabled with the detector because the
* running divider has no DC solution
Xdivider p n divider_out detector_en vdd 0 divider
"""

DIVIDER_OFF = """\
* Divider powered down, as in lock
Xdivider p n divider_out 0 vdd 0 divider
"""


def loads(divider_running):
    """Tank loads of the finished design, with the divider running (band select) or off (lock)."""
    return f"""\
* Reference through 50 ohm with 200 ps edges
Vref ref_source 0 pulse(0 {{vdd}} 0 200p 200p 12.3n 25n)
Rref ref_source ref 50

* Raise the detector enable at 0.5 ns. A low en resets the toggle flip-flop, so the
* operating point starts from a known state.
Vdetector_en detector_en 0 pwl(0 0 0.5n 0 0.7n {{vdd}})

* Detector into gm at gsel 6
Xmsspd p n ref held_p held_n detector_en vdd 0 msspd
Xgm held_n held_p icp 0 vdd vdd 0 detector_en vdd 0 gm

* Filter node held near 1.1 V
Vicp icp_source 0 1.1
XRicp icp_source icp 0 sky130_fd_pr__res_high_po_0p35 l=10.5
XCicp icp 0 sky130_fd_pr__cap_mim_m3_1 w=67 l=67

{DIVIDER_RUNNING if divider_running else DIVIDER_OFF}Vload vload 0 {{vdd}}
Xflop divider_out 0 0 0 vload vload flop_q sky130_fd_sc_hd__dfxtp_1

* LO buffer input
XCbuffer_p p 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
XCbuffer_n n 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
"""

# Differential inductance of the coil model
COIL_HENRY = 2e-9


def find_state(count, bits, low, high, target):
    """Band and control voltage at which count(band, vctrl) reaches target.

    The band is the largest code that still reaches target at the window's top, searched
    from the MSB as band select does, and vctrl comes from two secant steps inside that
    band. Returns the band, vctrl and the frequency counted there."""
    if not low < high:
        raise ValueError("window must rise")
    band, f_top = 0, None
    for bit in reversed(range(bits)):
        trial = band | (1 << bit)
        f = count(trial, high)
        if f >= target:
            band, f_top = trial, f
    if f_top is None:
        f_top = count(band, high)
    f_low = count(band, low)
    if not f_low < target <= f_top:
        raise ValueError(f"band {band} does not bracket the target over the window")
    vctrl = f = None
    for _ in range(2):
        vctrl = low + (target - f_low) * (high - low) / (f_top - f_low)
        f = count(band, vctrl)
        if f < target:
            low, f_low = vctrl, f
        else:
            high, f_top = vctrl, f
    return band, vctrl, f
