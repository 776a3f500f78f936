from dataclasses import dataclass, fields, replace

from katrim import spice

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
DIFFUSION = 0.29
BITS = 6
PERIOD = 2e-9
SUPPLIES = ("vdd_clock", "vdd_preamp", "vdd_latch", "vdd_logic", "vdd_output")
FULL_SCALE = 0.2


@dataclass(frozen=True)
class Sizes:
    """Widths and lengths in um, capacitances in fF, of the probe comparator."""

    input_width: float = 8.0
    input_length: float = 0.15
    input_fingers: int = 4
    tail_width: float = 4.0
    tail_fingers: int = 4
    reset_width: float = 2.0
    inner_reset_width: float = 1.0
    inner_equalizer_width: float = 0.0
    outer_equalizer_width: float = 0.0
    node_cap: float = 20.0
    latch_tail_width: float = 2.0
    latch_p_width: float = 1.0
    latch_n_width: float = 1.0
    latch_n_length: float = 0.15
    latch_reset_width: float = 0.84
    buffer_n_width: float = 1.0
    buffer_p_width: float = 2.0
    nand_n_width: float = 2.0
    nand_p_width: float = 2.0
    output_n_width: float = 2.0
    output_p_width: float = 4.0
    clock_first_n_width: float = 1.0
    clock_first_p_width: float = 2.0
    clock_second_n_width: float = 3.0
    clock_second_p_width: float = 6.0
    unit_cap: float = 0.15
    unit_plate_cap: float = 0.05
    switch_width: float = 0.42
    switch_length: float = 0.15
    wiring_cap: float = 2.0
    load_cap: float = 25.0
    stacked_width: float = 0.0
    plate_reset: str = "none"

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


def inverter(name, input, output, n_width, p_width, supply):
    return [device(f"{name}_n", output, input, "vss", "vss", NFET, n_width),
            device(f"{name}_p", output, input, supply, supply, PFET, p_width)]


def nand(name, first, second, output, n_width, p_width, supply):
    # the feedback input sits on the upper nfet, nearest the output, because it arrives last
    return [device(f"{name}_pa", output, first, supply, supply, PFET, p_width),
            device(f"{name}_pb", output, second, supply, supply, PFET, p_width),
            device(f"{name}_nb", output, second, f"{name}_mid", "vss", NFET, n_width),
            device(f"{name}_na", f"{name}_mid", first, "vss", "vss", NFET, n_width)]


def bank(side, node, code, sizes):
    """One trim bank on a preamp output, bit k closed when its bit of code is set.

    plate_reset "one" closes one finger of each open bit while the clock is low, "all" closes the whole switch,
    so that each open plate starts the evaluation at vss. The probe drives those gates from the first clock
    inverter's output, which stands in for a pass gate on each bit."""
    lines = []
    for bit in range(BITS):
        weight = 2 ** bit
        plate = f"plate_{side}{bit}"
        closed = code >> bit & 1
        lines.append(f"cunit_{side}{bit} {node} {plate} {weight * sizes.unit_cap:g}f")
        lines.append(f"cplate_{side}{bit} {plate} vss {weight * sizes.unit_plate_cap:g}f")
        if closed or sizes.plate_reset == "none":
            gate = "vdd_logic" if closed else "vss"
            lines.append(device(f"switch_{side}{bit}", plate, gate, "vss", "vss", NFET,
                                weight * sizes.switch_width, sizes.switch_length, weight))
        elif sizes.plate_reset == "all":
            lines.append(device(f"switch_{side}{bit}", plate, "clock_bar", "vss", "vss", NFET,
                                weight * sizes.switch_width, sizes.switch_length, weight))
        elif sizes.plate_reset == "one":
            lines.append(device(f"switch_{side}{bit}_reset", plate, "clock_bar", "vss", "vss", NFET,
                                sizes.switch_width, sizes.switch_length, 1))
            if weight > 1:
                lines.append(device(f"switch_{side}{bit}", plate, "vss", "vss", "vss", NFET,
                                    (weight - 1) * sizes.switch_width, sizes.switch_length, weight - 1))
        else:
            raise ValueError(f"plate_reset must be none, one or all, not {sizes.plate_reset!r}")
    return lines


def core(sizes, code=0, name="core"):
    """The probe comparator as a subcircuit: clock buffer, preamp, latch, SR latch, output inverters, banks.

    code is the signed trim code, positive codes load dp (which slows dp and moves the trip point up)."""
    s = sizes
    lines = [f".subckt {name} inp inn clk outp outn dp dn xp xn clock_buffered {' '.join(SUPPLIES)} vss"]

    lines += inverter("clock_first", "clk", "clock_bar", s.clock_first_n_width, s.clock_first_p_width, "vdd_clock")
    lines += inverter("clock_second", "clock_bar", "clock_buffered", s.clock_second_n_width, s.clock_second_p_width, "vdd_clock")

    lines.append(device("tail", "source", "clock_buffered", "vss", "vss", NFET, s.tail_width, 0.15, s.tail_fingers))
    if s.stacked_width:
        lines.append(device("input_p", "drain_p", "inp", "source", "vss", NFET, s.input_width, s.input_length, s.input_fingers))
        lines.append(device("input_n", "drain_n", "inn", "source", "vss", NFET, s.input_width, s.input_length, s.input_fingers))
        lines.append(device("stacked_p", "dp", "dn", "drain_p", "vss", NFET, s.stacked_width, 0.15, 2))
        lines.append(device("stacked_n", "dn", "dp", "drain_n", "vss", NFET, s.stacked_width, 0.15, 2))
        # The input drains are reset to the supply as well. Charged only through the stacked pair, they kept part
        # of the last full-scale decision and turned the next 1 mV one at tt.
        if s.inner_reset_width:
            lines.append(device("inner_reset_p", "drain_p", "clock_buffered", "vdd_preamp", "vdd_preamp", PFET, s.inner_reset_width))
            lines.append(device("inner_reset_n", "drain_n", "clock_buffered", "vdd_preamp", "vdd_preamp", PFET, s.inner_reset_width))
        if s.inner_equalizer_width:
            lines.append(device("inner_equalizer", "drain_p", "clock_buffered", "drain_n", "vdd_preamp", PFET, s.inner_equalizer_width))
    else:
        lines.append(device("input_p", "dp", "inp", "source", "vss", NFET, s.input_width, s.input_length, s.input_fingers))
        lines.append(device("input_n", "dn", "inn", "source", "vss", NFET, s.input_width, s.input_length, s.input_fingers))
    lines.append(device("reset_p", "dp", "clock_buffered", "vdd_preamp", "vdd_preamp", PFET, s.reset_width))
    lines.append(device("reset_n", "dn", "clock_buffered", "vdd_preamp", "vdd_preamp", PFET, s.reset_width))
    if s.outer_equalizer_width:
        lines.append(device("outer_equalizer", "dp", "clock_buffered", "dn", "vdd_preamp", PFET, s.outer_equalizer_width))
    lines.append(f"cnode_p dp vss {s.node_cap:g}f")
    lines.append(f"cnode_n dn vss {s.node_cap:g}f")

    lines += bank("p", "dp", max(code, 0), s)
    lines += bank("n", "dn", max(-code, 0), s)

    for side, other, drive in (("p", "n", "dp"), ("n", "p", "dn")):
        # The tail pfet sits next to the output, so both middle nodes are charged to vdd through the cross-coupled
        # pfets during reset. With the tail at the top, the middle node kept the last decision and moved the next one.
        lines.append(device(f"latch_up_{side}", f"latch_middle_{side}", f"x{other}", "vdd_latch", "vdd_latch", PFET, s.latch_p_width))
        lines.append(device(f"latch_tail_{side}", f"x{side}", drive, f"latch_middle_{side}", "vdd_latch", PFET, s.latch_tail_width))
        lines.append(device(f"latch_down_{side}", f"x{side}", f"x{other}", "vss", "vss", NFET, s.latch_n_width, s.latch_n_length))
        lines.append(device(f"latch_reset_{side}", f"x{side}", drive, "vss", "vss", NFET, s.latch_reset_width))

    lines += inverter("set_buffer", "xp", "set_bar", s.buffer_n_width, s.buffer_p_width, "vdd_logic")
    lines += inverter("reset_buffer", "xn", "reset_bar", s.buffer_n_width, s.buffer_p_width, "vdd_logic")
    lines += nand("nand_q", "set_bar", "q_bar", "q", s.nand_n_width, s.nand_p_width, "vdd_logic")
    lines += nand("nand_q_bar", "reset_bar", "q", "q_bar", s.nand_n_width, s.nand_p_width, "vdd_logic")
    lines += inverter("output_p", "q_bar", "outp", s.output_n_width, s.output_p_width, "vdd_output")
    lines += inverter("output_n", "q", "outn", s.output_n_width, s.output_p_width, "vdd_output")

    wired = ["clock_bar", "clock_buffered", "source", "dp", "dn", "xp", "xn", "set_bar", "reset_bar", "q", "q_bar"]
    lines += [f"cwire_{node} {node} vss {s.wiring_cap:g}f" for node in wired]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def supplies():
    """One source a supply line, so that the power can be split by stage."""
    return "".join(f"v{line} {line} 0 {{supply}}\n" for line in SUPPLIES) + "vss vss 0 0\n"


def clock(stretch=False):
    """500 MHz clock, low for the first half period, rising at 1, 3, 5 ns at 50%.

    With stretch the second evaluation lasts a whole period, so that a decision slower than half a period is
    still timed instead of being cut off by the reset."""
    if stretch:
        return "vclock clk 0 pwl(0 0 0.975n 0 1.025n {supply} 1.975n {supply} 2.025n 0 2.975n 0 3.025n {supply} 5n {supply})\n"
    return "vclock clk 0 pulse(0 {supply} 0.975n 50p 50p 0.95n 2n)\n"


def instance(copy, sizes, difference, model="core"):
    """One probe comparator driven by a differential input expression, both outputs loaded."""
    return "\n".join([
        f"binp_{copy} inp_{copy} 0 v=v(cm)+({difference})/2",
        f"binn_{copy} inn_{copy} 0 v=v(cm)-({difference})/2",
        f"x{copy} inp_{copy} inn_{copy} clk outp_{copy} outn_{copy} dp_{copy} dn_{copy} xp_{copy} xn_{copy} "
        f"clock_buffered_{copy} {' '.join(SUPPLIES)} vss {model}",
        f"cload_p_{copy} outp_{copy} 0 {sizes.load_cap:g}f",
        f"cload_n_{copy} outn_{copy} 0 {sizes.load_cap:g}f",
    ]) + "\n"


def bisection(copy, steps, span, cycles=1, name="trip"):
    """Control lines that leave the trip point of one copy, in volts, in low and high, and print it as name_mv.

    A trial runs from the reset state for a number of cycles and is decided by the sign of the latch outputs at the
    end of the last evaluation."""
    stop = cycles * PERIOD
    return f"""let low = {-span}
let high = {span}
repeat {steps}
  let middle = (low + high) / 2
  alter vtrip dc = middle
  tran 5p {stop:g}
  let latch_difference = v(xp_{copy}) - v(xn_{copy})
  meas tran latch find latch_difference at={stop - 0.05e-9:g}
  if latch > 0
    let high = middle
  else
    let low = middle
  end
  destroy
end
let {name}_mv = 1e3 * (low + high) / 2
let {name}_width_uv = 1e6 * (high - low)
echo "{name}_mv = $&{name}_mv"
echo "{name}_width_uv = $&{name}_width_uv"
"""


def trip_deck(sizes, corner, code=0, extra_p=0.0, steps=18, span=0.08):
    """Trip point at one trim code, with an optional extra capacitance in fF on dp."""
    lines = [spice.header(f"probe comparator trip point at {corner.name}, code {code}", corner),
             core(sizes, code), supplies(), clock(), "vcm cm 0 {supply/2}", "vtrip trip 0 0",
             instance("bisect", sizes, "v(trip)")]
    if extra_p:
        lines.append(f"cextra dp_bisect 0 {extra_p:g}f")
    lines.append(f".control\nset num_threads=1\n{bisection('bisect', steps, span)}.endc\n.end\n")
    return "\n".join(lines)


TRIP_FIGURES = ["trip_mv", "trip_width_uv"]


def memory_deck(sizes, corner, steps=16, span=0.02):
    """Trip point after a full-scale decision of each sign, each trial two cycles long.

    The difference between the two is the memory one decision leaves in the next. A one-cycle bisection from reset
    cannot see it."""
    lines = [spice.header(f"probe comparator memory at {corner.name}", corner), core(sizes, 0), supplies(), clock(),
             "vcm cm 0 {supply/2}", "vtrip trip 0 0",
             f"vafter_positive before_positive 0 pwl(0 {FULL_SCALE} 2n {FULL_SCALE} 2.05n 0)",
             f"vafter_negative before_negative 0 pwl(0 {-FULL_SCALE} 2n {-FULL_SCALE} 2.05n 0)",
             instance("positive", sizes, "v(trip)+v(before_positive)"),
             instance("negative", sizes, "v(trip)+v(before_negative)")]
    lines.append(f""".control
set num_threads=1
{bisection('positive', steps, span, 2, 'after_positive')}{bisection('negative', steps, span, 2, 'after_negative')}let memory_mv = after_positive_mv - after_negative_mv
echo "memory_mv = $&memory_mv"
.endc
.end
""")
    return "\n".join(lines)


MEMORY_FIGURES = ["after_positive_mv", "after_negative_mv", "memory_mv"]


STAGES = (("buffer", "clock_buffered_fall"), ("preamp", "dn_fall"), ("latch", "xn_fall"),
          ("set_reset", "xfall.reset_bar"), ("q_bar", "xfall.q_bar"), ("q", "xfall.q"))


def decision_deck(sizes, corner, code=0, overdrive=1e-3, steps=16, span=0.08):
    """Trip point by bisection, then a full-scale cycle of one sign and the overdrive of the other sign about the
    trip point, in both orders. The decision time is taken at the later of the two outputs. Two more copies repeat
    the sign of the full-scale cycle, and their wrong decisions are counted apart."""
    half = corner.vdd / 2
    lines = [spice.header(f"probe comparator decision at {corner.name}, code {code}", corner), core(sizes, code),
             supplies(), clock(stretch=True), "vcm cm 0 {supply/2}", "vtrip trip 0 0",
             f"vfall step_fall 0 pwl(0 {FULL_SCALE} 2n {FULL_SCALE} 2.05n {-overdrive})",
             f"vrise step_rise 0 pwl(0 {-FULL_SCALE} 2n {-FULL_SCALE} 2.05n {overdrive})",
             f"vstay_high stay_high 0 pwl(0 {FULL_SCALE} 2n {FULL_SCALE} 2.05n {overdrive})",
             f"vstay_low stay_low 0 pwl(0 {-FULL_SCALE} 2n {-FULL_SCALE} 2.05n {-overdrive})",
             instance("bisect", sizes, "v(trip)"),
             instance("fall", sizes, "v(trip)+v(step_fall)"),
             instance("rise", sizes, "v(trip)+v(step_rise)"),
             instance("high", sizes, "v(trip)+v(stay_high)"),
             instance("low", sizes, "v(trip)+v(stay_low)")]

    stages = "\n".join(f"  meas tran {name}_edge when v({node})={half} td=3n\n"
                        f"  let {name}_ps = 1e12 * ({name}_edge - clock_edge)\n"
                        f'  echo "{name}_ps = $&{name}_ps"' for name, node in STAGES)

    # Each crossing is measured only where both outputs changed state, so that a missing decision leaves its
    # times unprinted and counted as wrong instead of stopping the run.
    timed = []
    for order, first, later, sign in (("fall", "outp", "outn", ">"), ("rise", "outn", "outp", "<")):
        timed.append(f"""if before_{order} {sign} 0
  if end_{order} {"<" if sign == ">" else ">"} 0
    meas tran {order}_first when v({first}_{order})={half} td=3n
    meas tran {order}_later when v({later}_{order})={half} td=3n
    let {order}_first_ps = 1e12 * ({order}_first - clock_edge)
    let {order}_later_ps = 1e12 * ({order}_later - clock_edge)
    echo "{order}_first_ps = $&{order}_first_ps"
    echo "{order}_later_ps = $&{order}_later_ps"
{stages if order == "fall" else ""}
  end
end""")
    lines.append(f"""
.control
set num_threads=1
{bisection('bisect', steps, span)}alter vtrip dc = (low + high) / 2
tran 2p 5n
meas tran clock_edge when v(clk)={half} rise=2
let fall_difference = v(outp_fall) - v(outn_fall)
let rise_difference = v(outp_rise) - v(outn_rise)
meas tran before_fall find fall_difference at=2.98n
meas tran before_rise find rise_difference at=2.98n
meas tran end_fall find fall_difference at=4.98n
meas tran end_rise find rise_difference at=4.98n
let high_difference = v(outp_high) - v(outn_high)
let low_difference = v(outp_low) - v(outn_low)
meas tran end_high find high_difference at=4.98n
meas tran end_low find low_difference at=4.98n
let wrong = 0
if end_fall > 0
  let wrong = wrong + 1
end
if end_rise < 0
  let wrong = wrong + 1
end
let repeated_wrong = 0
if end_high < 0
  let repeated_wrong = repeated_wrong + 1
end
if end_low > 0
  let repeated_wrong = repeated_wrong + 1
end
echo "wrong = $&wrong"
echo "repeated_wrong = $&repeated_wrong"
{chr(10).join(timed)}
.endc
.end
""")
    return "\n".join(lines)


DECISION_FIGURES = ["trip_mv", "trip_width_uv", "wrong", "repeated_wrong"]
DECISION_TIMES = ["fall_first_ps", "fall_later_ps", "rise_first_ps", "rise_later_ps"] + [f"{name}_ps" for name, _ in STAGES]


def power_deck(sizes, corner, code=63, cycles=16):
    """Mean power of each supply line over cycles at 500 MHz, decisions alternating by a full-scale square wave."""
    stop = (cycles + 1) * PERIOD
    lines = [spice.header(f"probe comparator power at {corner.name}, code {code}", corner), core(sizes, code),
             supplies(), clock(), "vcm cm 0 {supply/2}",
             f"vsquare square 0 pulse({-FULL_SCALE} {FULL_SCALE} 0.5n 50p 50p 1.95n 4n)",
             instance("power", sizes, "v(square)")]
    measures = "\n".join(f"meas tran current_{line} avg i(v{line}) from={PERIOD:g} to={stop:g}\n"
                          f"let {line}_uw = -1e6 * {{supply}} * current_{line}\n"
                          f'echo "{line}_uw = $&{line}_uw"' for line in SUPPLIES)
    measures = measures.replace("{supply}", f"{corner.vdd:g}")
    lines.append(f".control\nset num_threads=1\ntran 5p {stop:g}\n{measures}\n.endc\n.end\n")
    return "\n".join(lines)


POWER_FIGURES = [f"{line}_uw" for line in SUPPLIES]


def preamp_deck(sizes, corner, overdrive=1e-3):
    """One evaluation from reset with a small input at code zero, where the probe is symmetric and trips at zero.

    The latch takes over when its leading output has risen by a tenth of the supply. The integration time runs
    from the buffered clock to that moment, and the gain is the preamp output difference then over the input. The
    threshold of the latch tail pfet at the reset state is printed for reference."""
    lines = [spice.header(f"probe preamp gain at {corner.name}", corner), core(sizes, 0), supplies(), clock(),
             "vcm cm 0 {supply/2}", f"vstep step 0 {overdrive:g}", instance("gain", sizes, "v(step)")]
    half = corner.vdd / 2
    lines.append(f"""
.control
set num_threads=1
op
let threshold = abs(@m.xgain.xlatch_tail_p.m{PFET}[vth])
let threshold_mv = 1e3 * threshold
echo "threshold_mv = $&threshold_mv"
tran 2p 2n
meas tran buffer_edge when v(clock_buffered_gain)={half} rise=1
meas tran trip_edge when v(xp_gain)={0.1 * corner.vdd:g} rise=1
meas tran difference find v(dn_gain) at=$&trip_edge
meas tran leading find v(dp_gain) at=$&trip_edge
let integration_ps = 1e12 * (trip_edge - buffer_edge)
let gain = (difference - leading) / {overdrive:g}
echo "integration_ps = $&integration_ps"
echo "gain = $&gain"
.endc
.end
""")
    return "\n".join(lines)


PREAMP_FIGURES = ["threshold_mv", "integration_ps", "gain"]


def node_deck(sizes, corner, frequency=100e6):
    """Capacitance of dp in the evaluation state at mid-integration, from an AC source holding it."""
    lines = [spice.header(f"probe preamp node capacitance at {corner.name}", corner), core(sizes, 0), supplies(),
             "vclock clk 0 {supply}", "vcm cm 0 {supply/2}",
             "vhold_p dp 0 dc {supply-0.3} ac 1", "vhold_n dn 0 dc {supply-0.3}",
             "xnode cm cm clk outp outn dp dn xp xn clock_buffered " + " ".join(SUPPLIES) + " vss core",
             f"cload_p outp 0 {sizes.load_cap:g}f", f"cload_n outn 0 {sizes.load_cap:g}f"]
    lines.append(f"""
.control
set num_threads=1
ac lin 1 {frequency:g} {frequency:g}
let node_ff = 1e15 * imag(-i(vhold_p)) / (2 * pi * {frequency:g})
echo "node_ff = $&node_ff"
.endc
.end
""")
    return "\n".join(lines)


def input_deck(sizes, corner, frequency=1e9):
    """Bias of one input device in the evaluation state at mid-integration, and its channel noise.

    Both drains sit 0.3 V below the supply, the tail gate at the supply. The drain current noise is read through a
    current-controlled source at a frequency well above the flicker corner, and gamma = S / (4 k T gm)."""
    lines = [spice.header(f"probe input pair bias at {corner.name}", corner),
             "vdd vdd 0 {supply}", "vcm g 0 dc {supply/2} ac 1", "vhold_p dp 0 {supply-0.3}", "vhold_n dn 0 {supply-0.3}",
             "vmeter drain_p sensed 0", "hnoise noise 0 vmeter 1", "rnoise noise 0 1e9",
             device("input_p", "sensed", "g", "source", "0", NFET, sizes.input_width, sizes.input_length, sizes.input_fingers),
             device("input_n", "drain_n", "g", "source", "0", NFET, sizes.input_width, sizes.input_length, sizes.input_fingers),
             device("tail", "source", "vdd", "0", "0", NFET, sizes.tail_width, 0.15, sizes.tail_fingers)]
    if sizes.stacked_width:
        lines.append(device("stacked_p", "dp", "dn", "drain_p", "0", NFET, sizes.stacked_width, 0.15, 2))
        lines.append(device("stacked_n", "dn", "dp", "drain_n", "0", NFET, sizes.stacked_width, 0.15, 2))
    else:
        lines += ["vshort_p drain_p dp 0", "vshort_n drain_n dn 0"]
    kelvin = corner.temp + 273.15
    lines.append(f"""
.control
set num_threads=1
op
let id = @m.xinput_p.m{NFET}[id]
let gm = @m.xinput_p.m{NFET}[gm]
let id_ua = 1e6 * id
let gm_us = 1e6 * gm
let id_over_gm_mv = 1e3 * id / gm
let source_mv = 1e3 * v(source)
let drain_mv = 1e3 * v(drain_p)
echo "drain_mv = $&drain_mv"
echo "id_ua = $&id_ua"
echo "gm_us = $&gm_us"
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


INPUT_FIGURES = ["drain_mv", "id_ua", "gm_us", "id_over_gm_mv", "source_mv", "gamma"]


def tau_deck(sizes, corner, level=0.0, frequency=100e6, circuit=None):
    """Latch held at its metastable point with dp and dn at level, differential current injected at the two outputs.

    Half the differential admittance is -g + jwC, so tau = C/g. Only node voltages are read, so the same deck works
    on an extracted netlist whose device parameters are renumbered. circuit replaces the probe subcircuit, with
    the same ports, to check the method on a circuit of known tau."""
    lines = [spice.header(f"probe latch tau at {corner.name}", corner), circuit or core(sizes, 0), supplies(),
             "vclock clk 0 {supply}", "vcm cm 0 {supply/2}", f"vhold_p dp 0 {level:g}", f"vhold_n dn 0 {level:g}",
             "xlatch cm cm clk outp outn dp dn xp xn clock_buffered " + " ".join(SUPPLIES) + " vss core",
             f"cload_p outp 0 {sizes.load_cap:g}f", f"cload_n outn 0 {sizes.load_cap:g}f",
             "iinject_p 0 xp dc 0 ac 1", "iinject_n 0 xn dc 0 ac 1 180"]
    lines.append(f"""
.control
set num_threads=1
op
let metastable_mv = 1e3 * (v(xp) + v(xn)) / 2
let imbalance_mv = 1e3 * (v(xp) - v(xn))
echo "metastable_mv = $&metastable_mv"
echo "imbalance_mv = $&imbalance_mv"
ac lin 1 {frequency:g} {frequency:g}
let half_admittance = 2 / (v(xp) - v(xn))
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
