import re
from pathlib import Path

import pytest

from katrim import spice
from katrim.prelayout import joined

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
SCHEMATIC = ROOT / "build" / "schematic" / "comparator.spice"
PORTS = "vdd vss clk inp inn t5 t4 t3 t2 t1 t0 sign outp outn"
DECISION_FIGURES = ["trip_zero_mv", "trip_positive_mv", "trip_negative_mv", "wrong", "t_dec_ps"]
CODE_TIMES = ["t_zero_ps", "t_positive_ps", "t_negative_ps"]
POWER_FIGURES = ["p_zero_uw", "p_positive_uw", "p_negative_uw", "p_uw"]


def bench(name):
    return (BENCHES / f"{name}.spice").read_text()


def synthetic(transfer="tanh(1e9*v(x))", offset=0.0, step=0.5e-3, rise_p=4e3, rise_n=4e3, latch_gain=1.0,
              outp=None, outn=None):
    """A behavioural stand-in for the comparator with a known transfer, trip point and output delays.

    The latch outputs xp and xn follow the sign of transfer while the clock is high and return to vss while it is
    low. A held state follows xp - xn while the clock is high, and each output is driven from it through its own
    resistor into the bench's 25 fF, so an output crosses half the supply 0.693 R C after the clock edge."""
    code = " + ".join(f"{2 ** bit}*u(v(t{bit})-v(vdd)/2)" for bit in range(6))
    lines = [
        f".subckt comparator {PORTS}",
        f"bcode code 0 v=({code})*(2*u(v(sign)-v(vdd)/2)-1)",
        f"bx x 0 v=v(inp)-v(inn)-({offset:g}+{step:g}*v(code))",
        f"bdecide decide 0 v={transfer}",
        "bon on 0 v=0.5*(1+tanh(100*(v(clk)-v(vdd)/2)))",
        f"bxp xp 0 v=v(vdd)*v(on)*0.5*(1+{latch_gain:g}*v(decide))",
        f"bxn xn 0 v=v(vdd)*v(on)*0.5*(1-{latch_gain:g}*v(decide))",
        "bheld 0 held i=1e-3*v(on)*(v(xp)-v(xn)-v(held))",
        "cheld held 0 1f",
        "rheld held 0 1e12",
        f"bup drive_p 0 v={outp or 'v(vdd)*0.5*(1+tanh(20*v(held)))'}",
        f"bdown drive_n 0 v={outn or 'v(vdd)*0.5*(1-tanh(20*v(held)))'}",
        f"rp drive_p outp {rise_p:g}",
        f"rn drive_n outn {rise_n:g}",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def with_dut(deck, dut, header=".param vdd=1.8\n"):
    """The bench with a header after its title line and the comparator's definition before its first line."""
    title, rest = deck.split("\n", 1)
    return f"{title}\n{header}{dut}{rest}"


def kit_header(process="tt", temp=27, vdd=1.8):
    return f".lib {spice.kit_library()} {process}\n.temp {temp:g}\n.param vdd={vdd:g}\n"


def run(deck, folder, names, optional=()):
    return spice.run(deck, folder, names, optional)


def test_bench_decks_are_plain_with_a_title():
    for name in ("decision", "power", "noise", "tau", "recovery", "kickback"):
        deck = bench(name)
        first = deck.splitlines()[0]
        assert first.startswith("*") and "netlisted by xschem" in first
        assert re.search(r"^xdut vdd vss clk inp inn trim\[5\] trim\[4\] trim\[3\] trim\[2\] trim\[1\] trim\[0\] "
                         r"trim_sign outp outn comparator$", deck, re.M)
        assert re.search(r"^vsupply vdd 0 \{vdd\}$", deck, re.M)
        assert not re.search(r"^\s*\.(lib|include|subckt)\b", deck, re.M | re.I)
        assert re.search(r"^cload_p outp 0 25f", deck, re.M) and re.search(r"^cload_n outn 0 25f", deck, re.M)


def test_bisection_finds_the_trip_point_at_each_code(tmp_path):
    figures = run(with_dut(bench("decision"), synthetic(offset=30e-3, step=0.4e-3)), tmp_path, DECISION_FIGURES)
    assert figures["trip_zero_mv"] == pytest.approx(30.0, abs=0.04)
    assert figures["trip_positive_mv"] == pytest.approx(30.0 + 63 * 0.4, abs=0.04)
    assert figures["trip_negative_mv"] == pytest.approx(30.0 - 63 * 0.4, abs=0.04)
    assert figures["wrong"] == 0


def test_bisection_converges_within_its_count(tmp_path):
    run(with_dut(bench("decision"), synthetic(offset=-1.234e-3, step=0.1e-3)), tmp_path, DECISION_FIGURES)
    output = (tmp_path / "ngspice.txt").read_text()
    transients = output.count("No. of Data Rows")
    assert transients == 3 * (12 + 4) + 3 * 4


@pytest.mark.parametrize("transfer, says", [
    ("1", "does not switch"),
    ("-tanh(1e9*v(x))", "does not switch"),
    ("tanh(1e9*(v(x)-0.02)*(v(x)+0.02))", "does not switch"),
    ("tanh(1e9*v(x))+2*u(v(x)+1.2m)*u(-0.8m-v(x))", "not monotonic"),
])
def test_bisection_fails_on_a_transfer_it_cannot_bisect(tmp_path, transfer, says):
    with pytest.raises(spice.SpiceError) as failure:
        run(with_dut(bench("decision"), synthetic(transfer=transfer)), tmp_path, DECISION_FIGURES)
    output = (tmp_path / "ngspice.txt").read_text()
    assert says in output
    assert not re.search(r"^(trip_\w+|t_dec_ps|wrong) = ", output, re.M), failure.value


@pytest.mark.xfail(strict=True, raises=pytest.fail.Exception, reason=(
    "the bisection tries only its two ends, its own midpoints and 1 mV either side of its result, so a band of the "
    "wrong sign 25 mV below the trip point, which no trial lands in, passes as a monotonic transfer"))
def test_bisection_fails_on_a_band_far_from_the_trip_point(tmp_path):
    transfer = "tanh(1e9*v(x))+2*u(v(x)+25.2m)*u(-24.8m-v(x))"
    with pytest.raises(spice.SpiceError):
        run(with_dut(bench("decision"), synthetic(transfer=transfer)), tmp_path, DECISION_FIGURES)


def test_bisection_fails_on_a_latch_that_does_not_resolve(tmp_path):
    with pytest.raises(spice.SpiceError):
        run(with_dut(bench("decision"), synthetic(latch_gain=0.2)), tmp_path, DECISION_FIGURES)
    output = (tmp_path / "ngspice.txt").read_text()
    assert "did not resolve" in output
    assert not re.search(r"^(trip_\w+|t_dec_ps|wrong) = ", output, re.M)


def test_bisection_fails_on_an_ngspice_error(tmp_path):
    broken = synthetic().replace("cheld held 0 1f", "xheld held 0 nokit_capacitor")
    with pytest.raises(spice.SpiceError):
        run(with_dut(bench("decision"), broken), tmp_path, DECISION_FIGURES)
    output = (tmp_path / "ngspice.txt").read_text()
    assert not re.search(r"^(trip_\w+|t_dec_ps|wrong) = ", output, re.M)


# Each output crosses half the supply 0.693 R C after the drive switches, with the bench's 25 fF, and the drive
# switches within a picosecond of the clock edge in this stand-in.
@pytest.mark.parametrize("rise_p, rise_n", [(4e3, 12e3), (12e3, 4e3)])
def test_decision_time_is_the_later_output_in_both_orders(tmp_path, rise_p, rise_n):
    figures = run(with_dut(bench("decision"), synthetic(rise_p=rise_p, rise_n=rise_n)), tmp_path,
                  DECISION_FIGURES + CODE_TIMES)
    later = 0.693 * max(rise_p, rise_n) * 25e-15 * 1e12
    for name in ["t_dec_ps"] + CODE_TIMES:
        assert figures[name] == pytest.approx(later, abs=3), name
    assert figures["wrong"] == 0


def test_decision_time_fails_on_a_missing_output_crossing(tmp_path):
    stuck = synthetic(outn="0.95*v(vdd)")
    with pytest.raises(spice.SpiceError):
        run(with_dut(bench("decision"), stuck), tmp_path, DECISION_FIGURES)
    output = (tmp_path / "ngspice.txt").read_text()
    assert "outn did not cross" in output
    assert not re.search(r"^t_dec_ps = ", output, re.M)


def test_wrong_decisions_are_counted_and_leave_no_time(tmp_path):
    inverted = synthetic(outp="v(vdd)*0.5*(1-tanh(20*v(held)))", outn="v(vdd)*0.5*(1+tanh(20*v(held)))")
    figures = run(with_dut(bench("decision"), inverted), tmp_path, ["wrong"], optional=["t_dec_ps"] + CODE_TIMES)
    assert figures["wrong"] == 12
    assert not set(figures) & {"t_dec_ps", *CODE_TIMES}


def clock_buffer_alone(bar_load, buffered_load):
    """The comparator's two clock inverters as drawn, with test loads on both their outputs and nothing else."""
    devices = [line for line in joined(SCHEMATIC.read_text()) if re.match(r"XMclock_(first|second)_[np] ", line)]
    assert len(devices) == 4
    return "\n".join([f".subckt comparator {PORTS}", *devices,
                      f"cbar_load clock_bar vss {bar_load:g}f", f"cbuffered_load clock_buffered vss {buffered_load:g}f",
                      "rp outp vss 1meg", "rn outn vss 1meg", ".ends"]) + "\n"


def test_power_of_the_clock_buffer_alone_against_a_hand_calculation(tmp_path):
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC} is missing, run make netlists first")
    figures = run(with_dut(bench("power"), clock_buffer_alone(50, 150), kit_header()), tmp_path, POWER_FIGURES)

    # C V^2 f with the test loads, the second inverter's gates (Cox W L and both overlaps, 8.3 fF/um2 and 0.25
    # fF/um for the nfet, 8.2 fF/um2 and 0.05 fF/um for the pfet) and about 0.8 fF/um of drain junction and
    # overlap on each inverter's output.
    gates = 8.3 * 4 * 0.15 + 2 * 0.25 * 4 + 8.2 * 8 * 0.15 + 2 * 0.05 * 8
    drains = 0.8 * (3 + 6) + 0.8 * (4 + 8)
    capacitance = (50 + 150 + gates + drains) * 1e-15
    expected = capacitance * 1.8 ** 2 * 500e6 * 1e6
    assert figures["p_uw"] == pytest.approx(expected, rel=0.2)
    assert figures["p_zero_uw"] == pytest.approx(figures["p_positive_uw"], rel=0.01)
