import math

import pytest

from katrim import trials

PORTS = "vdd vss clk inp inn t5 t4 t3 t2 t1 t0 sign outp outn"


class Transfer:
    """A comparator model for the searches: a trip point that moves by a step a code, with decisions counted."""

    def __init__(self, offset=0.0, step=0.5e-3, band=None):
        self.offset = offset
        self.step = step
        self.band = band
        self.calls = 0

    def trip(self, code):
        return self.offset + self.step * code

    def __call__(self, difference, code=0):
        self.calls += 1
        if self.band and self.band[0] < difference - self.trip(code) < self.band[1]:
            return 1
        return 1 if difference > self.trip(code) else -1


def test_trip_point_within_its_resolution_and_count():
    model = Transfer(offset=3.21e-3)
    trip = trials.trip_point(model, -16e-3, 16e-3, 4e-6)
    assert trip == pytest.approx(3.21e-3, abs=4e-6)
    assert model.calls == 2 + math.ceil(math.log2(32e-3 / 4e-6))


@pytest.mark.parametrize("offset", [-150e-3, 150e-3])
def test_trip_point_widens_to_an_offset_far_outside_its_window(offset):
    model = Transfer(offset=offset)
    assert trials.trip_point(model, -16e-3, 16e-3, 4e-6) == pytest.approx(offset, abs=4e-6)


@pytest.mark.parametrize("offset", [-1.0, 1.0])
def test_trip_point_fails_past_its_count_of_widenings(offset):
    with pytest.raises(trials.TrialError, match="no trip point within"):
        trials.trip_point(Transfer(offset=offset), -1e-3, 1e-3, 1e-6, expansions=3)


@pytest.mark.parametrize("low, high, resolution", [(1e-3, 1e-3, 1e-6), (2e-3, 1e-3, 1e-6), (0, 1e-3, 0)])
def test_trip_point_fails_on_an_empty_window_or_resolution(low, high, resolution):
    with pytest.raises(trials.TrialError):
        trials.trip_point(Transfer(), low, high, resolution)


def test_presumed_ends_cost_no_trial_when_they_hold():
    model = Transfer(offset=0.3e-3)
    trip = trials.trip_point(model, 0, 1e-3, 1e-3 / 64, presume=True)
    assert trip == pytest.approx(0.3e-3, abs=1e-3 / 64)
    assert model.calls == 6


@pytest.mark.parametrize("offset", [-0.2e-3, 1.4e-3])
def test_presumed_ends_are_checked_when_the_result_lands_on_one(offset):
    model = Transfer(offset=offset)
    trip = trials.trip_point(model, 0, 1e-3, 1e-3 / 64, presume=True)
    assert trip == pytest.approx(offset, abs=1e-3 / 32)


@pytest.mark.parametrize("band", [(-1.2e-3, -0.8e-3)])
def test_confirm_fails_on_a_band_of_the_wrong_sign(band):
    model = Transfer(offset=1e-3, band=band)
    trip = trials.trip_point(model, -16e-3, 16e-3, 4e-6)
    with pytest.raises(trials.TrialError, match="not monotonic"):
        trials.confirm(model, trip)


def test_confirm_passes_a_clean_transfer():
    model = Transfer(offset=1e-3)
    trials.confirm(model, trials.trip_point(model, -16e-3, 16e-3, 4e-6))


@pytest.mark.parametrize("code, bits, sign", [
    (0, (0, 0, 0, 0, 0, 0), 0.0),
    (5, (1, 0, 1, 0, 0, 0), 1.8),
    (-5, (1, 0, 1, 0, 0, 0), 0.0),
    (63, (1, 1, 1, 1, 1, 1), 1.8),
    (-32, (0, 0, 0, 0, 0, 1), 0.0),
])
def test_code_levels(code, bits, sign):
    levels, level = trials.code_levels(code, 1.8)
    assert tuple(levels[bit] / 1.8 for bit in range(6)) == bits
    assert level == sign


@pytest.mark.parametrize("code", [64, -64, 1.5, "3"])
def test_code_levels_refuse_a_code_out_of_range(code):
    with pytest.raises(trials.TrialError):
        trials.code_levels(code, 1.8)


def test_compose_needs_a_title(tmp_path):
    harness = tmp_path / "harness.spice"
    harness.write_text("xdut a b comparator\n.end\n")
    with pytest.raises(trials.TrialError, match="title"):
        trials.compose(harness, "h.spice", "n.spice", "bench")
    harness.write_text("* harness\nxdut a b comparator\n.end\n")
    assert trials.compose(harness, "h.spice", "n.spice", "bench").splitlines() == [
        "* bench", ".include h.spice", ".include n.spice", "xdut a b comparator", ".end"]


def test_environment_fails_outside_signoff(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(trials.TrialError, match="not run by signoff"):
        trials.environment()
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "one point eight")
    with pytest.raises(trials.TrialError, match="not a number"):
        trials.environment()
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert trials.environment()[3] == 1.8
    netlist.unlink()
    with pytest.raises(trials.TrialError, match="does not exist"):
        trials.environment()


def behavioural(offset, step, latch_gain=1.0):
    """A stand-in for the comparator whose latch outputs follow the sign of the trimmed input while the clock is
    high and return to vss while it is low."""
    code = " + ".join(f"{2 ** bit}*u(v(t{bit})-v(vdd)/2)" for bit in range(6))
    return "\n".join([
        f".subckt comparator {PORTS}",
        f"bcode code 0 v=({code})*(2*u(v(sign)-v(vdd)/2)-1)",
        f"bx x 0 v=v(inp)-v(inn)-({offset:g}+{step:g}*v(code))",
        "bon on 0 v=0.5*(1+tanh(100*(v(clk)-v(vdd)/2)))",
        f"bxp xp 0 v=v(vdd)*v(on)*0.5*(1+{latch_gain:g}*tanh(1e9*v(x)))",
        f"bxn xn 0 v=v(vdd)*v(on)*0.5*(1-{latch_gain:g}*tanh(1e9*v(x)))",
        "rp xp outp 1k",
        "rn xn outn 1k",
        ".ends",
    ]) + "\n"


def live(tmp_path, dut):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(dut)
    return trials.open_harness("test", tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", 1.8)


def test_the_harness_finds_a_known_trip_point_at_two_codes(tmp_path):
    session, comparator = live(tmp_path, behavioural(offset=2.51e-3, step=0.4e-3))
    try:
        zero = trials.trip_point(lambda difference: comparator.decide(difference, 0), -16e-3, 16e-3, 4e-6)
        low = trials.trip_point(lambda difference: comparator.decide(difference, -10), -16e-3, 16e-3, 4e-6)
    finally:
        session.close()
    assert zero == pytest.approx(2.51e-3, abs=5e-6)
    assert low == pytest.approx(2.51e-3 - 4e-3, abs=5e-6)
    assert comparator.cycles == trials.WARM_UP + len(comparator.trials)


def test_the_harness_fails_on_a_latch_that_does_not_resolve(tmp_path):
    session, comparator = live(tmp_path, behavioural(offset=0, step=0.4e-3, latch_gain=0.2))
    try:
        with pytest.raises(trials.TrialError, match="did not resolve"):
            comparator.decide(1e-3, 0)
    finally:
        session.close()


def test_the_harness_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(trials.TrialError, match="ngspice"):
        live(tmp_path, behavioural(offset=0, step=0.4e-3).replace(".subckt comparator", ".subckt other"))


def test_the_committed_harness_holds_the_comparator_and_its_loads():
    deck = trials.HARNESS.read_text()
    assert deck.splitlines()[0].startswith("* trials bench") and "netlisted by xschem" in deck.splitlines()[0]
    for line in ("xdut vdd vss clk inp inn trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] trim_sign outp outn "
                 "comparator", "vsupply vdd 0 {vdd}", "vclockset clockset 0 0", "vdifference difference 0 0",
                 "cload_p outp 0 25f m=1", "cload_n outn 0 25f m=1"):
        assert line in deck.splitlines()
    assert not any(line.lower().startswith((".lib", ".include", ".subckt", "tran", ".tran")) for line in
                   deck.splitlines())


@pytest.mark.parametrize("side", [-1, 1])
def test_confirm_outvotes_one_wrong_decision_on_either_side(side):
    model = Transfer(offset=1e-3)
    trip = trials.trip_point(model, -16e-3, 16e-3, 4e-6)
    calls = {"count": 0}

    def once_wrong(difference, code=0):
        sense = model(difference, code)
        if (difference - trip) * side > 0.5e-3 and calls["count"] == 0:
            calls["count"] += 1
            return -sense
        return sense

    trials.confirm(once_wrong, trip)
    assert calls["count"] == 1
