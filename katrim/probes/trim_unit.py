import math
from pathlib import Path

from katrim import spice

SWITCH = "sky130_fd_pr__nfet_01v8"
FREQUENCY = 100e6
TOP_BELOW_SUPPLY = 0.3

# Every node that would float is held 1 mV below vss, the side the plate is on
# during evaluation, through an inductor that is a short at DC and open at the
# test frequency. BSIM4 hands the plate 40 % or 60 % of the channel charge by
# the sign of vds, so at 0 V the off switch's capacitance follows the sign of
# rounding noise, 54 aF apart for a 0.42/0.15 um switch at ff_hot.
PLATE_LEVEL = -0.001
FEED_INDUCTANCE = 1e6

# Each finger carries its own contacted drain, 0.29 um long, so the junction
# and with it Cp grow with the finger count as they do in the banks.
DRAIN_EXTENT = 0.29

STATES = ("selected_set", "selected_clear", "deselected_set", "deselected_clear")
FORMS = ("decoded", "series")

# A set bit leaves this state on the other bank, so the step between the
# banks is the selected-and-set load less this one.
OFF_STATE = "deselected_set"


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{what} must be a positive number, not {value!r}")
    return float(value)


def finger_count(value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ValueError(f"fingers must be a whole number of at least 1, not {value!r}")
    return value


def corner(name):
    found = spice.corners()
    if name not in found:
        raise ValueError(f"unknown corner {name!r}, expected one of {', '.join(found)}")
    return found[name]


def switch(name, drain, gate, source, width, length, fingers):
    """One nfet_01v8 of fingers fingers, each width um wide, with its drain diffusion."""
    area = fingers * width * DRAIN_EXTENT
    perimeter = fingers * 2 * (width + DRAIN_EXTENT)
    return (f"x{name} {drain} {gate} {source} 0 {SWITCH} w={fingers * width:.6g} l={length:.6g} "
            f"nf={fingers} ad={area:.6g} pd={perimeter:.6g}")


def effective_step(unit_cap, plate_cap):
    """Load step of one unit, Cu in series with Cp when off and Cu alone when on."""
    unit_cap = positive(unit_cap, "unit capacitance")
    plate_cap = positive(plate_cap, "plate capacitance")
    return unit_cap * unit_cap / (unit_cap + plate_cap)


def gates(form, state):
    """Gate levels of the bit and side switches, or of the one decoded switch."""
    selected = state.startswith("selected")
    bit_set = state.endswith("_set")
    if form == "decoded":
        return ("on" if selected and bit_set else "0",)
    return ("on" if bit_set else "0", "on" if selected else "0")


def unit_lines(form, state, driven, device):
    """One unit in one state. A driven unit has its top source, a plate unit is driven on the plate."""
    label = f"{form}_{state}" if driven else f"{form}_plate"
    plate = f"plate_{label}"
    middle = f"middle_{label}"
    lines = []
    if driven:
        lines.append(f"vsource_{label} top_{label} 0 dc {{top}} ac 1")
        lines.append(f"cunit_{label} top_{label} {plate} {{unit}}")
    else:
        lines.append(f"vsource_{label} {plate} 0 dc {{level}} ac 1")
    lines.append(f"cground_{label} {plate} 0 {{ground}}")

    levels = gates(form, state)
    if form == "decoded":
        lines.append(device(f"switch_{label}", plate, levels[0], "0"))
        floating = [plate] if driven and levels[0] == "0" else []
    else:
        lines.append(device(f"bit_{label}", plate, levels[0], middle))
        lines.append(device(f"side_{label}", middle, levels[1], "0"))
        floating = [] if levels[1] == "on" else [middle]
        if driven and levels != ("on", "on"):
            floating.append(plate)

    # dc feeds of floating nodes
    for node in floating:
        lines.append(f"lfeed_{node} {node} level {FEED_INDUCTANCE:g}")
    return label, lines


def unit_deck(unit_cap, plate_ground, device, chosen, top_level):
    top = f"{{supply-{TOP_BELOW_SUPPLY:g}}}" if top_level is None else f"{top_level:.6g}"
    lines = [spice.header("trim unit in four states, decoded and series switches", chosen).rstrip("\n"),
             f".param unit={unit_cap:.6g} ground={plate_ground:.6g} top={top} level={PLATE_LEVEL:g}",
             "von on 0 {supply}",
             "vlevel level 0 {level}"]

    # units driven on the top
    labels = []
    for form in FORMS:
        for state in STATES:
            label, body = unit_lines(form, state, True, device)
            labels.append(label)
            lines += body

    # plates driven with the switches off
    for form in FORMS:
        label, body = unit_lines(form, OFF_STATE, False, device)
        labels.append(label)
        lines += body

    names = [f"current_{label}" for label in labels]
    lines += [".control", "set num_threads=1", "set numdgt=12",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for label, name in zip(labels, names):
        lines.append(f"let {name} = imag(i(vsource_{label}))")
        lines.append(f"print {name}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def unit_states(unit_cap, plate_ground, switch_width, switch_length, fingers=1, top_level=None,
                corner_name="tt", folder=None):
    """Load of one trim unit in the four states, with decoded and with series switches.

    unit_cap and plate_ground are in farads, switch_width (per finger) and
    switch_length in micrometres. The top node sits at top_level volts, by
    default 0.3 V below the supply, and a floating plate at PLATE_LEVEL. Each
    capacitance comes from the imaginary part of a source current at
    FREQUENCY, with all units in one ngspice run. The step is the
    selected-and-set load less the load of OFF_STATE, the difference that one
    set bit makes between the two banks, and plate_cap is the plate's
    capacitance to ground in OFF_STATE.
    """
    unit_cap = positive(unit_cap, "unit capacitance")
    plate_ground = positive(plate_ground, "plate capacitance to ground")
    switch_width = positive(switch_width, "switch width")
    switch_length = positive(switch_length, "switch length")
    fingers = finger_count(fingers)
    if top_level is not None and (isinstance(top_level, bool) or not isinstance(top_level, (int, float))
                                  or not math.isfinite(top_level)):
        raise ValueError(f"top level must be a finite number of volts, not {top_level!r}")
    chosen = corner(corner_name)
    folder = Path(folder) if folder is not None else spice.ROOT / "build" / "sizing" / f"trim_unit_{chosen.name}"

    def device(name, drain, gate, source):
        return switch(name, drain, gate, source, switch_width, switch_length, fingers)

    deck, names = unit_deck(unit_cap, plate_ground, device, chosen, top_level)
    figures = spice.run(deck, folder, names)

    # capacitance from the source current
    omega = 2 * math.pi * FREQUENCY

    def capacitance(label):
        return -figures[f"current_{label}"] / omega

    result = {"corner": chosen.name, "frequency": FREQUENCY, "unit_cap": unit_cap,
              "top_level": chosen.vdd - TOP_BELOW_SUPPLY if top_level is None else float(top_level),
              "plate_level": PLATE_LEVEL}
    for form in FORMS:
        states = {state: capacitance(f"{form}_{state}") for state in STATES}
        result[form] = {
            "states": states,
            "step": states["selected_set"] - states[OFF_STATE],
            "off_load": states[OFF_STATE],
            "plate_cap": capacitance(f"{form}_plate"),
        }
    return result
