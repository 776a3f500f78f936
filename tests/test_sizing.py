import json
import math
import tomllib
import shutil
from pathlib import Path

import pytest

from katrim import sizing, spice
from katrim.probes import comparator

CASES = Path(__file__).parent / "cases"


def test_clock_period_against_a_hand_value():
    # 2 * 30 ps * ln(1.8 V / 10 mV) = 60 ps * 5.193 = 311.6 ps
    assert sizing.clock_period_ps(30.0, 1.8, 10.0) == pytest.approx(311.6, abs=0.1)


def test_clock_period_refuses_a_zero_difference():
    with pytest.raises(sizing.SizingError):
        sizing.clock_period_ps(30.0, 1.8, 0.0)


def test_noise_against_a_hand_value():
    # 4 * 1.380649e-23 * 398.15 K * 1.25 / (9 * 24.4 fF) = 1.2530e-7 V^2, whose root is 354.0 uV
    assert sizing.noise_uv(9.0, 24.4, 1.25, 125.0) == pytest.approx(354.0, abs=0.5)


def test_noise_falls_with_the_square_root_of_gain():
    assert sizing.noise_uv(36.0, 10.0, 1.0, 27.0) == pytest.approx(sizing.noise_uv(9.0, 10.0, 1.0, 27.0) / 2)


def test_noise_refuses_a_missing_capacitance():
    with pytest.raises(sizing.SizingError):
        sizing.noise_uv(9.0, 0.0, 1.0, 27.0)


def test_unit_for_step_inverts_the_effective_step():
    unit = sizing.unit_for_step(0.1, 0.05, share=0.25)
    plate = 0.05 + 0.25 * unit
    assert unit * unit / (unit + plate) == pytest.approx(0.1, rel=1e-6)

    # hand value with no plate wiring: Cu^2 / (Cu + 0.1) = 0.1 gives Cu = 0.1618 fF
    assert sizing.unit_for_step(0.1, 0.1, share=0.0) == pytest.approx(0.1618, abs=1e-4)


def test_unit_for_step_refuses_a_zero_step():
    with pytest.raises(sizing.SizingError):
        sizing.unit_for_step(0.0, 0.05)


@pytest.mark.parametrize("greatest, expected", [(True, ("ss_cold", 1144.0)), (False, ("ff_cold", 402.0))])
def test_extreme_in_both_orders(greatest, expected):
    forward = {"ss_cold": 1144.0, "ff_cold": 402.0, "tt": 650.0}
    backward = dict(reversed(list(forward.items())))
    assert sizing.extreme(forward, greatest) == expected
    assert sizing.extreme(backward, greatest) == expected


def test_extreme_refuses_empty_and_non_finite():
    with pytest.raises(sizing.SizingError):
        sizing.extreme({})
    with pytest.raises(sizing.SizingError):
        sizing.extreme({"tt": float("nan"), "ss_cold": 1.0})


@pytest.mark.parametrize("fall, rise", [(900.0, 1100.0), (1100.0, 900.0)])
def test_decision_takes_the_slower_order(fall, rise):
    figures = {"wrong": 0, "fall_later_ps": fall, "rise_later_ps": rise}
    assert sizing.decision_ps(figures) == 1100.0


def test_a_wrong_decision_has_no_time():
    assert sizing.decision_ps({"wrong": 1, "rise_later_ps": 900.0}) == math.inf


def test_a_correct_decision_without_its_time_fails():
    with pytest.raises(sizing.SizingError):
        sizing.decision_ps({"wrong": 0, "fall_later_ps": 900.0})


def test_choose_skips_a_wrong_candidate_in_both_orders():
    rows = {"fast": {"decision_ss_cold_ps": 800.0, "wrong_ss_cold": 1},
            "slow": {"decision_ss_cold_ps": 1100.0, "wrong_ss_cold": 0},
            "slower": {"decision_ss_cold_ps": 1200.0, "wrong_ss_cold": 0}}
    assert sizing.choose(rows) == "slow"
    assert sizing.choose(dict(reversed(list(rows.items())))) == "slow"

    with pytest.raises(sizing.SizingError):
        sizing.choose({"fast": {"decision_ss_cold_ps": 800.0, "wrong_ss_cold": 2}})


def test_parse_reads_figures():
    figures = spice.parse((CASES / "sizing_good.txt").read_text(), ["gain", "tau_ps"])
    assert figures == {"gain": pytest.approx(9.84), "tau_ps": pytest.approx(41.2)}


@pytest.mark.parametrize("case, message", [
    ("sizing_missing.txt", "did not print tau_ps"),
    ("sizing_garbled.txt", "not a number"),
    ("sizing_error.txt", "ngspice reported"),
    ("sizing_empty.txt", "printed nothing"),
    ("sizing_twice.txt", "printed twice"),
    ("sizing_nan.txt", "not finite"),
    ("sizing_meas_failed.txt", "ngspice reported"),
])
def test_parse_fails_on_bad_output(case, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.parse((CASES / case).read_text(), ["gain", "tau_ps"])


def test_corners_fail_on_a_missing_limits_file(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.corners(tmp_path / "nokit.toml")


def test_corners_come_from_the_lock():
    corners = spice.corners()
    assert list(corners) == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
    assert corners["ss_cold"] == spice.Corner("ss_cold", "ss", 1.62, -40.0)


def test_missing_kit_stops_a_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="nokit/sky130A"):
        spice.header("probe", spice.corners()["tt"])


def test_probe_banks_weight_switch_fingers_with_the_bit():
    text = comparator.core(comparator.Sizes(unit_cap=0.2, switch_width=0.42), code=5)
    switch_five = next(line for line in text.splitlines() if line.startswith("xswitch_p5 "))
    assert " w=13.44 " in switch_five and " nf=32 " in switch_five
    assert "cunit_p5 dp plate_p5 6.4f" in text
    assert "xswitch_p0 plate_p0 vdd_logic " in text and "xswitch_p1 plate_p1 vss " in text
    assert "xswitch_n0 plate_n0 vss " in text


@pytest.mark.slow
def test_ngspice_error_fails_a_run(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    deck = spice.header("broken probe", spice.corners()["tt"]) + "xbroken a b c d nokit_device w=1 l=1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, ["gain"])


@pytest.mark.slow
def test_device_gm_against_the_square_law(tmp_path):
    corner = spice.corners()["tt"]
    deck = spice.header("square law", corner) + "\n".join([
        "vd d 0 1.2", "vg g 0 1.2",
        comparator.device("probe", "d", "g", "0", "0", comparator.NFET, 2.0, 0.5),
        ".control", "set num_threads=1", "op",
        f"let id = @m.xprobe.m{comparator.NFET}[id]",
        f"let gm = @m.xprobe.m{comparator.NFET}[gm]",
        f"let vth = @m.xprobe.m{comparator.NFET}[vth]",
        'echo "id = $&id"', 'echo "gm = $&gm"', 'echo "vth = $&vth"', ".endc", ".end", ""])
    figures = spice.run(deck, tmp_path, ["id", "gm", "vth"])

    # A 0.5 um device with 0.5 V or so of overdrive loses some gm to velocity saturation and mobility
    # reduction, so it sits below the square law but well above half of it.
    ratio = figures["gm"] / sizing.square_law_gm(figures["id"], 1.2 - figures["vth"])
    assert 0.6 < ratio < 1.0


IDEAL_LATCH = """.subckt core inp inn clk outp outn dp dn xp xn clock_buffered vdd_clock vdd_preamp vdd_latch vdd_logic vdd_output vss
gcross_p xp vss xn vss 200u
gcross_n xn vss xp vss 200u
gself_p xp vss xp vss 50u
gself_n xn vss xn vss 50u
gbias_p vss xp vdd_latch vss 500u
gbias_n vss xn vdd_latch vss 500u
cnode_p xp vss 6f
cnode_n xn vss 6f
rout_p outp vss 1meg
rout_n outn vss 1meg
rclock clock_buffered vss 1meg
.ends
"""


@pytest.mark.slow
def test_tau_method_on_a_latch_of_known_tau(tmp_path):
    # Cross-coupled transconductance of 200 uS against 50 uS of output conductance leaves 150 uS of regeneration
    # on 6 fF, so tau = 6 fF / 150 uS = 40 ps. The bias sources set the operating point only.
    corner = spice.corners()["tt"]
    deck = comparator.tau_deck(comparator.Sizes(), corner, circuit=IDEAL_LATCH)
    figures = spice.run(deck, tmp_path, comparator.TAU_FIGURES)
    assert figures["tau_ps"] == pytest.approx(40.0, rel=0.02)
    assert figures["c_ff"] == pytest.approx(6.0, rel=0.02)
    assert figures["gm_us"] == pytest.approx(150.0, rel=0.02)


def test_report_is_generated_from_the_committed_figures():
    results = json.loads(sizing.RUNS.read_text())
    summary = sizing.summarise(results)
    assert sizing.report(results, summary) == sizing.REPORT.read_text()
    assert sizing.result_file(results, summary) == sizing.RESULT.read_text()


def test_committed_result_loads_as_probe_sizes():
    sizes = sizing.load_result()
    table = tomllib.loads(sizing.RESULT.read_text())
    assert sizes.unit_cap == pytest.approx(table["sizes"]["unit_cap"])
    assert sizes.plate_reset in ("none", "one")


@pytest.mark.parametrize("case, message", [
    ("sizing_result_no_sizes.toml", "no \\[sizes\\] table"),
    ("sizing_result_unknown.toml", "unknown \\['gate_oxide'\\]"),
    ("sizing_result_garbled.toml", "cannot read"),
    ("nokit_missing.toml", "cannot read"),
])
def test_bad_result_files_fail(case, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load_result(CASES / case)


@pytest.mark.slow
def test_committed_sizes_still_decide_at_tt(tmp_path):
    # A short form of the study for CI: one decision run at tt on the committed sizes, which has to agree with
    # the committed figure, so a change to the probe decks that the report does not follow is caught.
    sizes = sizing.load_result()
    recorded = tomllib.loads(sizing.RESULT.read_text())["corner"]["tt"]["decision_ps"]
    corner = spice.corners()["tt"]
    # Twelve bisection steps find the trip point to 40 uV, which moves a 1 mV decision by far less than the 2 %
    # allowed, in three quarters of the time of the study's sixteen.
    figures = spice.run(comparator.decision_deck(sizes, corner, steps=12), tmp_path, comparator.DECISION_FIGURES,
                        comparator.DECISION_TIMES)
    assert figures["wrong"] == 0 and figures["repeated_wrong"] == 0
    assert sizing.decision_ps(figures) == pytest.approx(recorded, rel=0.02)


def test_device_width_sums_kit_devices_only():
    netlist = "\n".join([
        "xa d g s b sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2",
        "xb d g s b sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1",
        "cwire d 0 2f",
    ])
    assert sizing.device_width(netlist) == pytest.approx(3.5)

    with pytest.raises(sizing.SizingError):
        sizing.device_width("cwire d 0 2f")
    with pytest.raises(sizing.SizingError):
        sizing.device_width("xa d g s b sky130_fd_pr__nfet_01v8 l=0.15")


def test_area_estimate_against_a_hand_value():
    sizes = sizing.load_result()
    area = sizing.area_estimate(sizes)

    # 126 units of unit_cap fF at 0.1 fF/um2, devices at 12 um2 per um, a third on top of both
    capacitors = 126 * sizes.unit_cap / 0.1
    devices = 12 * area["width_um"]
    assert area["capacitors_um2"] == pytest.approx(capacitors)
    assert area["total_um2"] == pytest.approx((devices + capacitors) * 4 / 3)
    assert 150 < area["width_um"] < 300
