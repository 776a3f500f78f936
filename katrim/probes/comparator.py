from dataclasses import dataclass, fields, replace

from katrim import spice

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
DIFFUSION = 0.29
BITS = 6
PERIOD = 2e-9
SUPPLIES = ("vdd_clock", "vdd_preamp", "vdd_latch", "vdd_logic", "vdd_plate", "vdd_output")
FULL_SCALE = 0.2
PORTS = "inp inn clk outp outn dp dn xp xn clock_buffered"

# A bisection trial evaluates this long before it is read. Within about 0.1 uV of the trip point the latch at
# ss_cold takes 3.6 ns to resolve, and within 10 nV it does not resolve in ngspice at all, so the bisections stop at
# a width of about 20 uV, where a trial lands that close about once in a hundred bisections and stops its run.
LONG_EVALUATION = 6e-9

# The timed evaluation of a decision run lasts this long, twice the half period, so that a 1 mV decision slower
# than half a period is still timed instead of being cut off by the reset.
TIMED_EVALUATION = 2e-9
TRIAL_STOP = 3e-9 + LONG_EVALUATION

# ngspice takes the print step of a transient as its largest time step as well, so the trials, which are only read
# at their end, take a coarser one than the timed runs.
TRIAL_STEP = 10e-12
TIMED_STEP = 2e-12

# lower end of a bisection's first interval, as a share of its span
SKEW = 0.9

# Each trial of a bisection is read this long before the end of its evaluation, and only once the latch outputs
# are more than half the supply apart.
READ_BEFORE_END = 20e-12

# A trial that has not resolved is run once more this far above its input. Within about 20 nV of a trip point the
# latch at ss_cold takes longer than LONG_EVALUATION to resolve, and 1 uV above it about 3.3 ns, far below the
# bisections' final width. A trial that has not resolved after the nudge still stops the run.
NUDGE = 1e-6


@dataclass(frozen=True)
class Sizes:
    """Widths and lengths in um, capacitances in fF, of the probe comparator."""

    input_width: float = 24.0
    input_length: float = 0.35
    input_fingers: int = 6
    tail_width: float = 16.0
    tail_fingers: int = 16
    stacked_width: float = 6.0
    stacked_length: float = 0.15
    drain_reset_width: float = 1.0
    inner_equalizer_width: float = 2.0
    inner_equalizer_n_width: float = 8.0
    reset_width: float = 1.0
    outer_equalizer_width: float = 2.0
    latch_tail_width: float = 4.0
    latch_p_width: float = 4.0
    latch_n_width: float = 1.0
    latch_n_length: float = 0.15
    latch_reset_width: float = 1.0
    clock_first_n_width: float = 3.0
    clock_first_p_width: float = 6.0
    clock_second_n_width: float = 4.0
    clock_second_p_width: float = 8.0
    drive_inverter_n_width: float = 0.84
    drive_inverter_p_width: float = 1.68
    drive_buffer_n_width: float = 0.42
    drive_buffer_p_width: float = 0.84
    output_n_width: float = 1.5
    output_p_width: float = 4.0
    hold_n_width: float = 0.42
    hold_p_width: float = 0.42
    hold_length: float = 0.5
    pulse_stages: int = 3
    pulse_n_width: float = 0.42
    pulse_p_width: float = 0.84
    pulse_length: float = 0.3
    plate_gate_n_width: float = 0.42
    plate_gate_p_width: float = 0.42
    plate_gate_length: float = 0.15
    unit_cap: float = 0.77
    unit_plate_cap: float = 0.45
    switch_width: float = 0.42
    switch_length: float = 0.15
    reset_share: float = 0.125
    plate_drive: str = "line"
    line_from_bit: int = 3
    pulse_driver_n_width: float = 0.84
    pulse_driver_p_width: float = 1.68
    stop_width: float = 0.0
    stop_gate_n_width: float = 0.42
    stop_gate_p_width: float = 0.84
    wiring_cap: float = 2.0
    local_wiring_cap: float = 0.5
    bank_top_cap: float = 2.2
    load_cap: float = 25.0
    bank_node: str = "drain"

    def with_values(self, **values):
        return replace(self, **values)

    def as_table(self):
        return {field.name: getattr(self, field.name) for field in fields(self)}


def device(name, drain, gate, source, body, model, width, length=0.15, fingers=1):
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = fingers // 2 + 1
    return (f"x{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g} nf={fingers} "
            f"ad={drains * finger * DIFFUSION:.4g} pd={drains * 2 * (finger + DIFFUSION):.4g} "
            f"as={sources * finger * DIFFUSION:.4g} ps={sources * 2 * (finger + DIFFUSION):.4g}")


def switch(name, plate, gate, width, length, fingers):
    """Bank switch of fingers fingers, each with its own drain on the plate, as the capacitor array draws it."""
    return (f"x{name} {plate} {gate} vss vss {NFET} w={fingers * width:g} l={length:g} nf={fingers} "
            f"ad={fingers * width * DIFFUSION:.4g} pd={fingers * 2 * (width + DIFFUSION):.4g} "
            f"as={fingers * width * DIFFUSION:.4g} ps={fingers * 2 * (width + DIFFUSION):.4g}")


def inverter(name, input, output, n_width, p_width, supply, length=0.15):
    return [device(f"{name}_n", output, input, "vss", "vss", NFET, n_width, length),
            device(f"{name}_p", output, input, supply, supply, PFET, p_width, length)]


def nand(name, first, second, output, n_width, p_width, supply, length=0.15):
    return [device(f"{name}_pa", output, first, supply, supply, PFET, p_width, length),
            device(f"{name}_pb", output, second, supply, supply, PFET, p_width, length),
            device(f"{name}_nb", output, second, f"{name}_mid", "vss", NFET, n_width, length),
            device(f"{name}_na", f"{name}_mid", first, "vss", "vss", NFET, n_width, length)]


def reset_fingers(sizes, bit):
    """Fingers of bit that also take the plate-reset pulse, a share of the bit's fingers and at least one."""
    return max(1, round(sizes.reset_share * 2 ** bit))


def bank(side, node, code, sizes):
    """One six-bit trim bank on node, bit k selected when bit k of code is set.

    The static gate of a selected bit's switch is the decode output, here the logic supply, and of a deselected bit
    vss. With the line drive the reset fingers of bits from line_from_bit up take the plate-reset pulse straight from
    one line, and the lower bits' reset fingers take (decode OR pulse) from a NAND of the inverted decode output and
    the inverted pulse. With the gate drive every bit has that NAND. Either way a deselected plate returns to vss once
    a cycle and a selected bit keeps its plate on vss. A selected bit on the line has its reset fingers off during the
    evaluation, so the line only suits bits whose other fingers are most of the bit."""
    lines = []
    for bit in range(BITS):
        weight = 2 ** bit
        plate = f"plate_{side}{bit}"
        selected = code >> bit & 1
        lines.append(f"cunit_{side}{bit} {node} {plate} {weight * sizes.unit_cap:g}f")
        lines.append(f"cplate_{side}{bit} {plate} vss {weight * sizes.unit_plate_cap:g}f")
        fingers = reset_fingers(sizes, bit)
        if sizes.plate_drive == "line" and bit >= sizes.line_from_bit and weight > fingers:
            gate = "plate_pulse"
        else:
            gate = f"plate_gate_{side}{bit}"
            decode_bar = "vss" if selected else "vdd_plate"
            lines += nand(f"plate_nand_{side}{bit}", decode_bar, "pulse_bar", gate, sizes.plate_gate_n_width,
                          sizes.plate_gate_p_width, "vdd_plate", sizes.plate_gate_length)
            lines.append(f"cwire_{gate} {gate} vss {sizes.wiring_cap:g}f")
        lines.append(switch(f"switch_{side}{bit}_reset", plate, gate, sizes.switch_width, sizes.switch_length, fingers))
        if weight > fingers:
            level = "vdd_logic" if selected else "vss"
            lines.append(switch(f"switch_{side}{bit}", plate, level, sizes.switch_width, sizes.switch_length,
                                weight - fingers))
    return lines


def pulse(sizes):
    """Plate-reset pulse, low on pulse_bar from the clock's falling edge for the delay of an odd inverter chain.

    The chain and the NAND hang on clock_bar whatever the code, so the clock path's load does not depend on it."""
    stages = sizes.pulse_stages
    if stages < 1 or stages % 2 == 0:
        raise ValueError(f"the pulse chain needs an odd number of inverters, not {stages}")
    lines = []
    previous = "clock_bar"
    for stage in range(1, stages + 1):
        node = "pulse_delayed" if stage == stages else f"pulse_chain{stage}"
        lines += inverter(f"pulse_inverter{stage}", previous, node, sizes.pulse_n_width, sizes.pulse_p_width,
                          "vdd_plate", sizes.pulse_length)
        previous = node
    lines += nand("pulse_nand", "clock_bar", "pulse_delayed", "pulse_bar", 2 * sizes.pulse_n_width,
                  sizes.pulse_p_width, "vdd_plate")
    if sizes.plate_drive == "line":
        lines += inverter("pulse_driver", "pulse_bar", "plate_pulse", sizes.pulse_driver_n_width,
                          sizes.pulse_driver_p_width, "vdd_plate")
    elif sizes.plate_drive != "gate":
        raise ValueError(f"plate_drive must be line or gate, not {sizes.plate_drive!r}")
    return lines


def preamp(sizes):
    """Tail, input pair on the integrating drains, stacked cross-coupled pair, resets and equalizers."""
    s = sizes
    tail_bottom = "tail_bottom" if s.stop_width else "vss"
    return [
        device("tail", "source", "clock_buffered", tail_bottom, "vss", NFET, s.tail_width, 0.15, s.tail_fingers),
    ] + ([device("stop", "tail_bottom", "running", "vss", "vss", NFET, s.stop_width, 0.15, s.tail_fingers)]
         if s.stop_width else []) + [
        device("input_p", "drain_p", "inp", "source", "vss", NFET, s.input_width, s.input_length, s.input_fingers),
        device("input_n", "drain_n", "inn", "source", "vss", NFET, s.input_width, s.input_length, s.input_fingers),
        device("stacked_p", "dp", "dn", "drain_p", "vss", NFET, s.stacked_width, s.stacked_length, 2),
        device("stacked_n", "dn", "dp", "drain_n", "vss", NFET, s.stacked_width, s.stacked_length, 2),
        # the input drains start a threshold below the supply, where the stacked pair begins to conduct
        device("drain_reset_p", "vdd_preamp", "clock_bar", "drain_p", "vss", NFET, s.drain_reset_width),
        device("drain_reset_n", "vdd_preamp", "clock_bar", "drain_n", "vss", NFET, s.drain_reset_width),
        device("inner_equalizer", "drain_p", "clock_buffered", "drain_n", "vdd_preamp", PFET, s.inner_equalizer_width),
    ] + ([device("inner_equalizer_n", "drain_p", "clock_bar", "drain_n", "vss", NFET, s.inner_equalizer_n_width)]
         if s.inner_equalizer_n_width else []) + [
        device("reset_p", "dp", "clock_buffered", "vdd_preamp", "vdd_preamp", PFET, s.reset_width),
        device("reset_n", "dn", "clock_buffered", "vdd_preamp", "vdd_preamp", PFET, s.reset_width),
        device("outer_equalizer", "dp", "clock_buffered", "dn", "vdd_preamp", PFET, s.outer_equalizer_width),
    ]


def stop(sizes):
    """NOR of the latch outputs on the series tail device's gate, high through the reset and falling once the latch
    has decided, so that the input drains and dp and dn stop falling."""
    s = sizes
    if not s.stop_width:
        return []
    return [device("stop_nor_pa", "stop_middle", "xp", "vdd_logic", "vdd_logic", PFET, s.stop_gate_p_width),
            device("stop_nor_pb", "running", "xn", "stop_middle", "vdd_logic", PFET, s.stop_gate_p_width),
            device("stop_nor_na", "running", "xp", "vss", "vss", NFET, s.stop_gate_n_width),
            device("stop_nor_nb", "running", "xn", "vss", "vss", NFET, s.stop_gate_n_width)]


def latch(sizes):
    """Latch with its tail pfets gated by dp and dn next to the outputs and the cross-coupled pfets at the supply."""
    s = sizes
    lines = []
    for side, other, drive in (("p", "n", "dp"), ("n", "p", "dn")):
        lines.append(device(f"latch_up_{side}", f"latch_middle_{side}", f"x{other}", "vdd_latch", "vdd_latch", PFET,
                            s.latch_p_width))
        lines.append(device(f"latch_tail_{side}", f"x{side}", drive, f"latch_middle_{side}", "vdd_latch", PFET,
                            s.latch_tail_width))
        lines.append(device(f"latch_down_{side}", f"x{side}", f"x{other}", "vss", "vss", NFET, s.latch_n_width,
                            s.latch_n_length))
        lines.append(device(f"latch_reset_{side}", f"x{side}", drive, "vss", "vss", NFET, s.latch_reset_width))
    return lines


def set_reset(sizes):
    """Outputs driven from the latch through inverters, held through the reset phase by a weak cross-coupled pair.

    outp is pulled up through one inverter from xp and pulled down through two from xn, and outn the other way
    round. Gating the pull-down nfet from the latch output itself let the held output's Miller charge favour the
    last decision, 0.11 mV of memory at ss_hot, so the latch sees only inverter inputs."""
    s = sizes
    lines = []
    for side, other in (("p", "n"), ("n", "p")):
        lines += inverter(f"drive_inverter_{side}", f"x{side}", f"x{side}_bar", s.drive_inverter_n_width,
                          s.drive_inverter_p_width, "vdd_logic")
        lines += inverter(f"drive_buffer_{side}", f"x{side}_bar", f"x{side}_buffered", s.drive_buffer_n_width,
                          s.drive_buffer_p_width, "vdd_logic")
        lines.append(device(f"drive_up_{side}", f"out{side}", f"x{side}_bar", "vdd_output", "vdd_output", PFET,
                            s.output_p_width))
        lines.append(device(f"drive_down_{side}", f"out{side}", f"x{other}_buffered", "vss", "vss", NFET,
                            s.output_n_width))
    lines += inverter("hold_p", "outn", "outp", s.hold_n_width, s.hold_p_width, "vdd_output", s.hold_length)
    lines += inverter("hold_n", "outp", "outn", s.hold_n_width, s.hold_p_width, "vdd_output", s.hold_length)
    return lines


ROUTED = ["clock_bar", "clock_buffered", "source", "drain_p", "drain_n", "dp", "dn", "xp", "xn", "pulse_bar"]
LOCAL = ["latch_middle_p", "latch_middle_n", "xp_bar", "xn_bar", "xp_buffered", "xn_buffered", "pulse_delayed"]


def wiring(sizes):
    """Estimated wiring on each inner node.

    Nets that run between stages carry wiring_cap, and nets that stay inside one stage carry local_wiring_cap. The
    plate-reset line runs along both banks and carries wiring_cap for each, and the stop line runs from the latch to
    the tail."""
    s = sizes
    routed = list(ROUTED) + (["running"] if s.stop_width else [])
    local = list(LOCAL) + [f"pulse_chain{stage}" for stage in range(1, s.pulse_stages)]
    local += ["tail_bottom"] if s.stop_width else []
    lines = [f"cwire_{node} {node} vss {s.wiring_cap:g}f" for node in routed]
    lines += [f"cwire_{node} {node} vss {s.local_wiring_cap:g}f" for node in local]
    if s.plate_drive == "line":
        lines.append(f"cwire_plate_pulse plate_pulse vss {2 * s.wiring_cap:g}f")
    return lines


def bank_nodes(sizes):
    if sizes.bank_node == "drain":
        return "drain_p", "drain_n"
    if sizes.bank_node == "output":
        return "dp", "dn"
    raise ValueError(f"bank_node must be drain or output, not {sizes.bank_node!r}")


def core(sizes, code=0, name="core"):
    """The probe comparator as a subcircuit: clock buffer, plate-reset pulse, preamp, latch, output stage, banks.

    code is the signed trim code. A positive code loads the p side, which slows it and moves the trip point up."""
    s = sizes
    lines = [f".subckt {name} {PORTS} {' '.join(SUPPLIES)} vss"]
    lines += inverter("clock_first", "clk", "clock_bar", s.clock_first_n_width, s.clock_first_p_width, "vdd_clock")
    lines += inverter("clock_second", "clock_bar", "clock_buffered", s.clock_second_n_width,
                      s.clock_second_p_width, "vdd_clock")
    lines += pulse(s)
    lines += preamp(s)

    top_p, top_n = bank_nodes(s)
    lines += bank("p", top_p, max(code, 0), s)
    lines += bank("n", top_n, max(-code, 0), s)
    lines.append(f"cbank_top_p {top_p} vss {s.bank_top_cap:g}f")
    lines.append(f"cbank_top_n {top_n} vss {s.bank_top_cap:g}f")

    lines += latch(s)
    lines += stop(s)
    lines += set_reset(s)
    lines += wiring(s)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def supplies():
    """One source a supply line, so that the power can be split by stage."""
    return "".join(f"v{line} {line} 0 {{supply}}\n" for line in SUPPLIES) + "vss vss 0 0\n"


def clock(stretch=False):
    """500 MHz clock, low for the first half period, rising at 1, 3, 5 ns at 50%.

    With stretch the second evaluation lasts LONG_EVALUATION, so that a slow decision is still timed or read
    instead of being cut off by the reset."""
    if stretch:
        return trial_clock()
    return "vclock clk 0 pulse(0 {supply} 0.975n 50p 50p 0.95n 2n)\n"


def trial_clock(node="clk"):
    """Two cycles for a bisection trial, the second evaluation LONG_EVALUATION long.

    The first cycle leaves the input drains where a decision leaves them. Their nfet reset charges them in weak
    inversion and does not settle within a reset phase, so a trial from the operating point, where they sit higher,
    moved the trip point at full code by 2.5 mV at ss_cold."""
    end = 3e-9 + LONG_EVALUATION
    return (f"vclock_{node} {node} 0 pwl(0 0 0.975n 0 1.025n {{supply}} 1.975n {{supply}} 2.025n 0 2.975n 0 "
            f"3.025n {{supply}} {end:g} {{supply}})\n")


def instance(copy, sizes, difference, model="core", clock="clk"):
    """One probe comparator driven by a differential input expression, both outputs loaded."""
    return "\n".join([
        f"binp_{copy} inp_{copy} 0 v=v(cm)+({difference})/2",
        f"binn_{copy} inn_{copy} 0 v=v(cm)-({difference})/2",
        f"x{copy} inp_{copy} inn_{copy} {clock} outp_{copy} outn_{copy} dp_{copy} dn_{copy} xp_{copy} xn_{copy} "
        f"clock_buffered_{copy} {' '.join(SUPPLIES)} vss {model}",
        f"cload_p_{copy} outp_{copy} 0 {sizes.load_cap:g}f",
        f"cload_n_{copy} outn_{copy} 0 {sizes.load_cap:g}f",
    ]) + "\n"


def resolved_read(copy, at, supply, name="latch"):
    """Control lines that read the latch difference of one copy at a time and stop the run unless it has resolved.

    ngspice exits with code 3, which the runner turns into an error, so an unresolved trial never reads as a
    decision."""
    return f"""let {name}_difference = v(xp_{copy}) - v(xn_{copy})
meas tran {name} find {name}_difference at={at:g}
if abs({name}) < {supply / 2:g}
  echo "error: trial of {copy} did not resolve, latch outputs $&{name} V apart at {at:g} s"
  quit 3
end
"""


def trial(reads, supply):
    """Control lines of one bisection trial of one or more copies at once, each read as (copy, name, middle, bias).

    The transient runs the two cycles of trial_clock. A copy whose latch outputs are less than half the supply apart
    at the read has its input, middle, raised by NUDGE, and the transient runs again for all copies. The second read
    stops the run if any copy is still unresolved, so no unresolved trial reads as a decision. Each copy's sign is
    left in its name."""
    at = TRIAL_STOP - READ_BEFORE_END
    lines = [f"  tran {TRIAL_STEP:g} {TRIAL_STOP:g}", "  let retry = 0"]
    for copy, name, middle, bias in reads:
        lines += [f"  let {name}_difference = v(xp_{copy}) - v(xn_{copy})",
                  f"  meas tran {name} find {name}_difference at={at:g}",
                  f"  if abs({name}) < {supply / 2:g}",
                  f"    let {middle} = {middle} + {NUDGE:g}",
                  f"    alter {bias} dc = {middle}",
                  "    let retry = 1",
                  "  end"]
    lines += ["  if retry > 0", "    destroy", f"    tran {TRIAL_STEP:g} {TRIAL_STOP:g}"]
    for copy, name, middle, bias in reads:
        lines += ["    " + line for line in resolved_read(copy, at, supply, name).splitlines()]
    lines.append("  end")
    return "\n".join(lines) + "\n"


def bisection(copy, supply, steps, span, name="trip", bias="vtrip"):
    """Control lines that leave the trip point of one copy, in volts, in low and high, and print it as name_mv.

    A trial runs the two cycles of trial_clock from the operating point, and the deck's clock has to be that one. The
    trial is decided by the sign of the latch outputs at the end of that evaluation, once they are more than half the
    supply apart (trial). The search starts from an interval that is not centred on zero, so that no trial of a
    symmetric probe sits exactly on its trip point."""
    return f"""let low = {-SKEW * span}
let high = {span}
repeat {steps}
  let middle = (low + high) / 2
  alter {bias} dc = middle
{trial([(copy, "latch", "middle", bias)], supply)}  if latch > 0
    let high = middle
  else
    let low = middle
  end
  destroy
end
if low < {-SKEW * span} + 2 * (high - low)
  echo "error: trip point of {copy} at the lower end of its search, below {-SKEW * span:g} V"
  quit 3
end
if high > {span} - 2 * (high - low)
  echo "error: trip point of {copy} at the upper end of its search, above {span:g} V"
  quit 3
end
let {name}_mv = 1e3 * (low + high) / 2
let {name}_width_uv = 1e6 * (high - low)
echo "{name}_mv = $&{name}_mv"
echo "{name}_width_uv = $&{name}_width_uv"
"""


def later_crossing(name, first, second, level, after, reference):
    """Control lines that print name_ps, the later of the crossings of two nodes through level after a time.

    Either node may switch last. A node that does not cross makes its measure fail, which stops the run."""
    return f"""meas tran {name}_first_cross when v({first})={level:g} cross=1 td={after:g}
meas tran {name}_second_cross when v({second})={level:g} cross=1 td={after:g}
let {name}_later = {name}_first_cross
if {name}_second_cross > {name}_first_cross
  let {name}_later = {name}_second_cross
end
let {name}_ps = 1e12 * ({name}_later - {reference})
let {name}_skew_ps = 1e12 * abs({name}_second_cross - {name}_first_cross)
echo "{name}_ps = $&{name}_ps"
echo "{name}_skew_ps = $&{name}_skew_ps"
"""


def trip_deck(sizes, corner, code=0, extra_p=0.0, steps=13, span=0.08, offset_stacked=0.0):
    """Trip point at one trim code, with an optional extra capacitance in fF on the bank node of the p side and an
    optional offset in volts in series with the gate of the p side's stacked device."""
    lines = [spice.header(f"probe comparator trip point at {corner.name}, code {code}", corner),
             core(sizes, code), supplies(), trial_clock(), "vcm cm 0 {supply/2}", "vtrip trip 0 0",
             instance("bisect", sizes, "v(trip)")]
    if extra_p:
        node = {"drain_p": "xbisect.drain_p", "dp": "dp_bisect"}[bank_nodes(sizes)[0]]
        lines.append(f"cextra {node} 0 {extra_p:g}f")
    if offset_stacked:
        lines[1] = lines[1].replace(f"xstacked_p dp dn drain_p", "xstacked_p dp dn_shifted drain_p")
        lines[1] = lines[1].replace(".ends", f"vstacked_offset dn_shifted dn {offset_stacked:g}\n.ends")
    lines.append(f".control\nset num_threads=1\n{bisection('bisect', corner.vdd, steps, span)}.endc\n.end\n")
    return "\n".join(lines)


TRIP_FIGURES = ["trip_mv", "trip_width_uv"]


def memory_deck(sizes, corner, sign, code=0, steps=9, span=0.005, centre=0.0):
    """Trip point after a full-scale decision of one sign, the first cycle of each trial at full scale.

    The difference between the trip points after either sign is the memory one decision leaves in the next, which a
    one-cycle bisection from reset cannot see. Each sign is its own run, so the two run at once. The search runs
    about centre, in volts, which is where a one-cycle trip run put the trip point at that code, and the figure
    printed includes it."""
    if sign not in (1, -1):
        raise ValueError(f"sign must be 1 or -1, not {sign!r}")
    name = "after_positive" if sign > 0 else "after_negative"
    end = TRIAL_STOP
    level = sign * FULL_SCALE
    lines = [spice.header(f"probe comparator memory at {corner.name}, code {code}, {name}", corner), core(sizes, code),
             supplies(), clock(stretch=True), "vcm cm 0 {supply/2}", "vtrip trip 0 0",
             f"vbefore before 0 pwl(0 {level} 2n {level} 2.05n {centre:.9g} {end:g} {centre:.9g})",
             instance("memory", sizes, "v(trip)+v(before)")]
    search = bisection("memory", corner.vdd, steps, span, name).replace(
        f"let {name}_mv = 1e3 * (low + high) / 2", f"let {name}_mv = 1e3 * ({centre:.9g} + (low + high) / 2)")
    lines.append(f".control\nset num_threads=1\n{search}.endc\n.end\n")
    return "\n".join(lines)


# nodes of the order that ends with the n side winning, in the order they cross
STAGES = (("buffer", "clock_buffered_fall", "rise"), ("preamp", "dn_fall", "fall"), ("latch", "xn_fall", "rise"), ("drive", "xfall.xn_bar", "fall"))


def decision_deck(sizes, corner, trip, code=0, overdrive=1e-3):
    """A full-scale cycle of one sign and the overdrive of the other sign about the trip point in volts, which a trip
    run at the same code and corner found, in both orders. The decision time is taken at the later of the two
    outputs, whichever switches last. Two more copies repeat the sign of the full-scale cycle, and their wrong
    decisions are counted apart."""
    half = corner.vdd / 2
    end = 3e-9 + TIMED_EVALUATION
    read = end - READ_BEFORE_END
    lines = [spice.header(f"probe comparator decision at {corner.name}, code {code}", corner), core(sizes, code),
             supplies(), clock(stretch=True), "vcm cm 0 {supply/2}", f"vtrip trip 0 {trip:.9g}",
             f"vfall step_fall 0 pwl(0 {FULL_SCALE} 2n {FULL_SCALE} 2.05n {-overdrive})",
             f"vrise step_rise 0 pwl(0 {-FULL_SCALE} 2n {-FULL_SCALE} 2.05n {overdrive})",
             f"vstay_high stay_high 0 pwl(0 {FULL_SCALE} 2n {FULL_SCALE} 2.05n {overdrive})",
             f"vstay_low stay_low 0 pwl(0 {-FULL_SCALE} 2n {-FULL_SCALE} 2.05n {-overdrive})",
             instance("fall", sizes, "v(trip)+v(step_fall)"),
             instance("rise", sizes, "v(trip)+v(step_rise)"),
             instance("high", sizes, "v(trip)+v(stay_high)"),
             instance("low", sizes, "v(trip)+v(stay_low)")]

    # A copy counts as right only if its outputs ended more than half the supply apart with the right sign, and
    # only then are its crossings measured, so a wrong decision leaves its time unprinted instead of stopping
    # the run.
    stages = "\n".join(f"  meas tran {stage}_edge when v({node})={half} {edge}=1 td=3n\n"
                        f"  let {stage}_ps = 1e12 * ({stage}_edge - clock_edge)\n"
                        f'  echo "{stage}_ps = $&{stage}_ps"' for stage, node, edge in STAGES)
    timed = []
    for order, sign in (("fall", -1), ("rise", 1)):
        crossing = later_crossing(order, f"outp_{order}", f"outn_{order}", half, 3e-9, "clock_edge")
        timed.append(f"""if {sign} * end_{order} > {half:g}
  let right_{order} = 1
{crossing}{stages if order == "fall" else ""}
end""")
    checks = "\n".join(f"""let {copy}_difference = v(outp_{copy}) - v(outn_{copy})
meas tran end_{copy} find {copy}_difference at={read:g}
let right_{copy} = 0""" for copy in ("fall", "rise", "high", "low"))
    lines.append(f"""
.control
set num_threads=1
tran {TIMED_STEP:g} {end:g}
meas tran clock_edge when v(clk)={half} rise=2
meas tran buffered_edge when v(clock_buffered_fall)={half} rise=2
let buffered_ps = 1e12 * (buffered_edge - clock_edge)
echo "buffered_ps = $&buffered_ps"
{checks}
{chr(10).join(timed)}
if end_high > {half:g}
  let right_high = 1
end
if end_low < {-half:g}
  let right_low = 1
end
let wrong = 2 - right_fall - right_rise
let repeated_wrong = 2 - right_high - right_low
echo "wrong = $&wrong"
echo "repeated_wrong = $&repeated_wrong"
.endc
.end
""")
    return "\n".join(lines)


DECISION_FIGURES = ["buffered_ps", "wrong", "repeated_wrong"]
DECISION_TIMES = (["fall_ps", "fall_skew_ps", "rise_ps", "rise_skew_ps"]
                  + [f"{stage}_ps" for stage, _, _ in STAGES])


def power_deck(sizes, corner, code=63, cycles=16):
    """Mean power of each supply line over cycles at 500 MHz, decisions alternating by a full-scale square wave."""
    stop = (cycles + 1) * PERIOD
    lines = [spice.header(f"probe comparator power at {corner.name}, code {code}", corner), core(sizes, code),
             supplies(), clock(), "vcm cm 0 {supply/2}",
             f"vsquare square 0 pulse({-FULL_SCALE} {FULL_SCALE} 0.5n 50p 50p 1.95n 4n)",
             instance("power", sizes, "v(square)")]
    measures = "\n".join(f"meas tran current_{line} avg i(v{line}) from={PERIOD:g} to={stop:g}\n"
                          f"let {line}_uw = -1e6 * {corner.vdd:g} * current_{line}\n"
                          f'echo "{line}_uw = $&{line}_uw"' for line in SUPPLIES)
    lines.append(f".control\nset num_threads=1\ntran 5p {stop:g}\n{measures}\n.endc\n.end\n")
    return "\n".join(lines)


POWER_FIGURES = [f"{line}_uw" for line in SUPPLIES]


def preamp_deck(sizes, corner, overdrive=1e-3):
    """Two cycles with a small input at code zero, measured in the second.

    The latch takes over when its leading output has risen by a tenth of the supply, and the stacked pair when the
    common mode of dp and dn has fallen by a tenth of the supply. The integration time runs from the buffered clock
    to the latch's take-over. The gains are the differences on the input drains and on dp and dn at those moments
    over the input, and the fall of the input drains is printed as well."""
    lines = [spice.header(f"probe preamp gain at {corner.name}", corner), core(sizes, 0), supplies(), trial_clock(),
             "vcm cm 0 {supply/2}", f"vstep step 0 {overdrive:g}", instance("gain", sizes, "v(step)")]
    half = corner.vdd / 2
    tenth = 0.1 * corner.vdd
    lines.append(f"""
.control
set num_threads=1
tran {TIMED_STEP:g} {3e-9 + TIMED_EVALUATION:g}
meas tran buffer_edge when v(clock_buffered_gain)={half} rise=2
meas tran reset_drain find v(xgain.drain_p) at=2.99n
let common = (v(dp_gain) + v(dn_gain)) / 2
meas tran stacked_edge when common={corner.vdd - tenth:g} fall=1 td=3n
meas tran trip_edge when v(xp_gain)={tenth:g} rise=1 td=3n
meas tran drain_handed find v(xgain.drain_n) at=$&stacked_edge
meas tran drain_leading find v(xgain.drain_p) at=$&stacked_edge
meas tran drain_late find v(xgain.drain_n) at=$&trip_edge
meas tran drain_early find v(xgain.drain_p) at=$&trip_edge
meas tran difference find v(dn_gain) at=$&trip_edge
meas tran leading find v(dp_gain) at=$&trip_edge
let integration_ps = 1e12 * (trip_edge - buffer_edge)
let stacked_ps = 1e12 * (stacked_edge - buffer_edge)
let gain = (difference - leading) / {overdrive:g}
let stacked_gain = (drain_handed - drain_leading) / {overdrive:g}
let drain_gain = (drain_late - drain_early) / {overdrive:g}
let reset_drain_mv = 1e3 * reset_drain
let drain_at_trip_mv = 1e3 * (drain_late + drain_early) / 2
echo "integration_ps = $&integration_ps"
echo "stacked_ps = $&stacked_ps"
echo "gain = $&gain"
echo "stacked_gain = $&stacked_gain"
echo "drain_gain = $&drain_gain"
echo "reset_drain_mv = $&reset_drain_mv"
echo "drain_at_trip_mv = $&drain_at_trip_mv"
.endc
.end
""")
    return "\n".join(lines)


PREAMP_FIGURES = ["integration_ps", "stacked_ps", "gain", "stacked_gain", "drain_gain", "reset_drain_mv",
                  "drain_at_trip_mv"]


def node_deck(sizes, corner, frequency=100e6):
    """Capacitance of dp and of the input drain in the evaluation state at mid-integration.

    dp and dn are held 0.3 V below the supply and the input drains settle where the stacked pair carries the input
    pair's current. Each node is then driven by an AC source, the drain's through a large capacitor that leaves
    its operating point alone, and its capacitance is the imaginary part of the source current."""
    lines = [spice.header(f"probe preamp node capacitance at {corner.name}", corner), core(sizes, 0), supplies(),
             "vclock clk 0 {supply}", "vcm cm 0 {supply/2}",
             "vhold_p dp 0 dc {supply-0.3} ac 1", "vhold_n dn 0 dc {supply-0.3}",
             "xnode cm cm clk outp outn dp dn xp xn clock_buffered " + " ".join(SUPPLIES) + " vss core",
             "vdrain drive 0 dc 0 ac 0", "cdrive drive xnode.drain_p 1u",
             f"cload_p outp 0 {sizes.load_cap:g}f", f"cload_n outn 0 {sizes.load_cap:g}f"]
    lines.append(f"""
.control
set num_threads=1
ac lin 1 {frequency:g} {frequency:g}
let node_ff = 1e15 * imag(-i(vhold_p)) / (2 * pi * {frequency:g})
echo "node_ff = $&node_ff"
alter @vhold_p[acmag] = 0
alter @vdrain[acmag] = 1
ac lin 1 {frequency:g} {frequency:g}
let drain_ff = 1e15 * imag(-i(vdrain)) / (2 * pi * {frequency:g})
echo "drain_ff = $&drain_ff"
.endc
.end
""")
    return "\n".join(lines)


NODE_FIGURES = ["node_ff", "drain_ff"]


def input_deck(sizes, corner, frequency=1e9):
    """Bias of one input device in the evaluation state at mid-integration, and its channel noise.

    dp and dn sit 0.3 V below the supply and the tail gate at the supply, and the input drains settle where the
    stacked pair carries the input pair's current. The drain current noise is read through a current-controlled
    source at a frequency well above the flicker corner, and gamma = S / (4 k T gm). The stacked device's gm and
    gamma at the same point are printed as well."""
    lines = [spice.header(f"probe input pair bias at {corner.name}", corner),
             "vdd vdd 0 {supply}", "vcm g 0 dc {supply/2} ac 1", "vhold_p dp 0 {supply-0.3}", "vhold_n dn 0 {supply-0.3}",
             "vmeter drain_p sensed 0", "hnoise noise 0 vmeter 1", "rnoise noise 0 1e9",
             device("input_p", "sensed", "g", "source", "0", NFET, sizes.input_width, sizes.input_length, sizes.input_fingers),
             device("input_n", "drain_n", "g", "source", "0", NFET, sizes.input_width, sizes.input_length, sizes.input_fingers),
             device("tail", "source", "vdd", "0", "0", NFET, sizes.tail_width, 0.15, sizes.tail_fingers),
             device("stacked_p", "dp", "dn", "drain_p", "0", NFET, sizes.stacked_width, sizes.stacked_length, 2),
             device("stacked_n", "dn", "dp", "drain_n", "0", NFET, sizes.stacked_width, sizes.stacked_length, 2)]
    kelvin = corner.temp + 273.15
    lines.append(f"""
.control
set num_threads=1
op
let id = @m.xinput_p.m{NFET}[id]
let gm = @m.xinput_p.m{NFET}[gm]
let stacked_gm = @m.xstacked_p.m{NFET}[gm]
let id_ua = 1e6 * id
let gm_us = 1e6 * gm
let stacked_gm_us = 1e6 * stacked_gm
let id_over_gm_mv = 1e3 * id / gm
let source_mv = 1e3 * v(source)
let drain_mv = 1e3 * v(drain_p)
echo "drain_mv = $&drain_mv"
echo "id_ua = $&id_ua"
echo "gm_us = $&gm_us"
echo "stacked_gm_us = $&stacked_gm_us"
echo "id_over_gm_mv = $&id_over_gm_mv"
echo "source_mv = $&source_mv"
noise v(noise) vcm lin 1 {frequency:g} {frequency:g}
setplot noise1
let density = onoise_spectrum
let gamma = density * density / (4 * 1.380649e-23 * {kelvin:g} * op1.gm)
echo "gamma = $&gamma"
.endc
.end
""")
    return "\n".join(lines)


INPUT_FIGURES = ["drain_mv", "id_ua", "gm_us", "stacked_gm_us", "id_over_gm_mv", "source_mv", "gamma"]


def tau_deck(sizes, corner, level=0.0, frequency=100e6, circuit=None, pair="latch"):
    """One regenerative pair held at its metastable point, with a differential current injected at its two nodes.

    Half the differential admittance is -g + jwC, so tau = C/g. For the latch, dp and dn are held at level so both
    tails are on, and the current goes into xp and xn. For the stacked pair, the clock is high, the inputs at the
    common mode, dp and dn are fed 0.3 V below the supply through inductors that are open at the test frequency,
    the input drains are grounded at that frequency through large capacitors, and the current goes into dp and
    dn. Only node voltages are read, so the same deck works on an extracted
    netlist whose device parameters are renumbered. circuit replaces the probe subcircuit, with the same ports,
    to check the method on a circuit of known tau."""
    if pair == "latch":
        holds = [f"vhold_p dp 0 {level:g}", f"vhold_n dn 0 {level:g}"]
        first, second = "xp", "xn"
    elif pair == "stacked":
        holds = ["vfeed feed 0 {supply-0.3}", "lhold_p dp feed 1e6", "lhold_n dn feed 1e6",
                 "cground_p xlatch.drain_p 0 1u", "cground_n xlatch.drain_n 0 1u"]
        first, second = "dp", "dn"
    else:
        raise ValueError(f"pair must be latch or stacked, not {pair!r}")
    lines = [spice.header(f"probe {pair} tau at {corner.name}", corner), circuit or core(sizes, 0), supplies(),
             "vclock clk 0 {supply}", "vcm cm 0 {supply/2}", *holds,
             "xlatch cm cm clk outp outn dp dn xp xn clock_buffered " + " ".join(SUPPLIES) + " vss core",
             f"cload_p outp 0 {sizes.load_cap:g}f", f"cload_n outn 0 {sizes.load_cap:g}f",
             f"iinject_p 0 {first} dc 0 ac 1", f"iinject_n 0 {second} dc 0 ac 1 180",
             # without a symmetric start the operating point can land in a resolved state of the latch
             f".nodeset v({first})={{supply/2}} v({second})={{supply/2}}"]
    lines.append(f"""
.control
set num_threads=1
op
let metastable_mv = 1e3 * (v({first}) + v({second})) / 2
let imbalance_mv = 1e3 * (v({first}) - v({second}))
echo "metastable_mv = $&metastable_mv"
echo "imbalance_mv = $&imbalance_mv"
ac lin 1 {frequency:g} {frequency:g}
let half_admittance = 2 / (v({first}) - v({second}))
let conductance = real(half_admittance)
let capacitance = imag(half_admittance) / (2 * pi * {frequency:g})
let gm_us = -1e6 * conductance
let c_ff = 1e15 * capacitance
let tau_ps = 1e12 * capacitance / (-conductance)
echo "gm_us = $&gm_us"
echo "c_ff = $&c_ff"
echo "tau_ps = $&tau_ps"
.endc
.end
""")
    return "\n".join(lines)


TAU_FIGURES = ["metastable_mv", "imbalance_mv", "gm_us", "c_ff", "tau_ps"]


PULSE_BITS = (0, BITS - 1)
PULSE_CYCLES = 6


def reset_gates(sizes):
    """Gate nets of the p bank's reset fingers at code zero, each once."""
    if sizes.plate_drive == "line":
        return [f"plate_gate_p{bit}" for bit in range(min(sizes.line_from_bit, BITS))] + ["plate_pulse"]
    return [f"plate_gate_p{bit}" for bit in range(BITS)]


def pulse_deck(sizes, corner, cycles=PULSE_CYCLES):
    """Timing of the plate-reset pulse and the plates' levels as the evaluation starts, at code zero.

    The pulse must start after the clock's falling edge and the reset fingers' gates must fall before its rising edge,
    so that the drain resets and the inner equalizers clear what the fingers leave as they open. The plate levels
    are read just before each rising edge from the second one on. The decisions alternate, so a plate's level
    alternates with them, and its change over two cycles shows whether the pulse settles it."""
    half = corner.vdd / 2
    stop = cycles * PERIOD
    lines = [spice.header(f"probe plate-reset pulse at {corner.name}", corner), core(sizes, 0), supplies(), clock(),
             "vcm cm 0 {supply/2}", f"vsquare square 0 pulse({-FULL_SCALE} {FULL_SCALE} 0.5n 50p 50p 1.95n 4n)",
             instance("pulse", sizes, "v(square)")]
    plates = []
    for bit in PULSE_BITS:
        for cycle in range(1, cycles):
            plates.append(f"meas tran plate{bit}_{cycle} find v(xpulse.plate_p{bit}) at={cycle * PERIOD + 0.99e-9:g}")
            plates.append(f"let plate{bit}_{cycle}_mv = 1e3 * plate{bit}_{cycle}")
            plates.append(f'echo "plate{bit}_{cycle}_mv = $&plate{bit}_{cycle}_mv"')
    plate_lines = "\n".join(plates)

    # the margin is that of the reset gate that falls last
    gates = reset_gates(sizes)
    gate_lines = [f"meas tran gate_end_{gate} when v(xpulse.{gate})={half} fall=2" for gate in gates]
    gate_lines.append(f"let gate_end = gate_end_{gates[0]}")
    for gate in gates[1:]:
        gate_lines += [f"if gate_end_{gate} > gate_end", f"  let gate_end = gate_end_{gate}", "end"]
    gate_lines.append("let gate_margin_ps = 1e12 * (clock_rise - gate_end)")
    gate_lines = "\n".join(gate_lines)
    lines.append(f"""
.control
set num_threads=1
tran {TIMED_STEP:g} {stop:g}
meas tran clock_fall when v(clk)={half} fall=2
meas tran clock_rise when v(clk)={half} rise=3
meas tran pulse_start when v(xpulse.pulse_bar)={half} fall=2
meas tran pulse_end when v(xpulse.pulse_bar)={half} rise=2
{gate_lines}
let start_ps = 1e12 * (pulse_start - clock_fall)
let width_ps = 1e12 * (pulse_end - pulse_start)
echo "start_ps = $&start_ps"
echo "width_ps = $&width_ps"
echo "gate_margin_ps = $&gate_margin_ps"
{plate_lines}
.endc
.end
""")
    return "\n".join(lines)


PULSE_FIGURES = ["start_ps", "width_ps", "gate_margin_ps"] + [f"plate{bit}_{cycle}_mv" for bit in PULSE_BITS
                                                              for cycle in range(1, PULSE_CYCLES)]
