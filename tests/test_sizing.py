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
    # 2 * 30 ps * ln(1.8 V / 10 mV) = 60 ps * 5.193 = 311.6 ps, and 2 * 100 ps of other stages on top
    assert sizing.clock_period_ps(30.0, 1.8, 10.0) == pytest.approx(311.6, abs=0.1)
    assert sizing.clock_period_ps(30.0, 1.8, 10.0, 100.0) == pytest.approx(511.6, abs=0.1)


@pytest.mark.parametrize("arguments", [(30.0, 1.8, 0.0), (0.0, 1.8, 10.0), (30.0, 1.8, 10.0, -1.0)])
def test_clock_period_refuses_bad_arguments(arguments):
    with pytest.raises(sizing.SizingError):
        sizing.clock_period_ps(*arguments)


def test_noise_against_a_hand_value():
    # 4 * 1.380649e-23 * 398.15 K * 1.25 / (2000 uS * 200 ps) = 6.870e-8 V^2, whose root is 262.1 uV
    assert sizing.noise_uv(2000.0, 200.0, 1.25, 125.0) == pytest.approx(262.1, abs=0.5)


def test_noise_falls_with_the_square_root_of_gm_and_time():
    assert sizing.noise_uv(4000.0, 200.0, 1.0, 27.0) == pytest.approx(sizing.noise_uv(1000.0, 200.0, 1.0, 27.0) / 2)
    assert sizing.noise_uv(1000.0, 800.0, 1.0, 27.0) == pytest.approx(sizing.noise_uv(1000.0, 200.0, 1.0, 27.0) / 2)


def test_noise_refuses_a_missing_time():
    with pytest.raises(sizing.SizingError):
        sizing.noise_uv(2000.0, 0.0, 1.0, 27.0)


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
    figures = {"wrong": 0, "fall_ps": fall, "rise_ps": rise}
    assert sizing.decision_ps(figures) == 1100.0


def test_a_wrong_decision_has_no_time():
    assert sizing.decision_ps({"wrong": 1, "rise_ps": 900.0}) == math.inf


def test_a_correct_decision_without_its_time_fails():
    with pytest.raises(sizing.SizingError):
        sizing.decision_ps({"wrong": 0, "fall_ps": 900.0})


def test_referral_against_a_hand_value():
    # the trip point moved to -1.95 mV with the gate 5 mV up and to +1.95 mV with it 5 mV down
    assert sizing.referral(-1.95, 1.95, 0.005) == pytest.approx(-0.39)
    assert sizing.referral(1.95, -1.95, 0.005) == pytest.approx(0.39)
    for offset in (0.0, -0.005):
        with pytest.raises(sizing.SizingError):
            sizing.referral(-1.95, 1.95, offset)


TRIPS = {0: 0.05, 1: 0.35, -1: -0.25, 15: 4.55, -15: -4.45, 16: 4.85, -16: -4.70, 31: 9.05, -31: -9.10,
         32: 8.95, -32: -9.40, 63: 18.95, -63: -18.85}


def test_steps_against_hand_values():
    found = sizing.steps(TRIPS)
    assert found["step_positive_mv"] == pytest.approx(0.30)
    assert found["step_negative_mv"] == pytest.approx(0.30)
    assert found["step_16_positive_mv"] == pytest.approx(0.30)
    assert found["step_16_negative_mv"] == pytest.approx(0.25)
    assert found["step_32_positive_mv"] == pytest.approx(-0.10)
    assert found["step_32_negative_mv"] == pytest.approx(0.30)
    assert found["range_positive_mv"] == pytest.approx(18.90)
    assert found["range_negative_mv"] == pytest.approx(18.90)
    assert found["mean_step_mv"] == pytest.approx(0.30)


def test_steps_need_code_zero_and_both_full_codes():
    for code in (0, 63, -63):
        with pytest.raises(KeyError):
            sizing.steps({key: value for key, value in TRIPS.items() if key != code})


def test_worst_and_least_step_in_both_orders():
    rows = {"ss_cold": {"step_positive_mv": 0.25, "step_32_positive_mv": -0.10},
            "ff_hot": {"step_positive_mv": 0.55, "step_32_positive_mv": 0.60}}
    for ordered in (rows, dict(reversed(list(rows.items())))):
        assert sizing.worst_step(ordered) == ("ff_hot step 32 positive", 0.60)
        assert sizing.least_step(ordered) == ("ss_cold step 32 positive", -0.10)


def test_plate_move_compares_levels_two_cycles_apart():
    # the levels alternate with the decisions by 12 mV, the first read is off by 20 mV after the start, and bit 0
    # drifts by 1.5 mV over two cycles at most after it
    levels = {0: (-70.0, -102.0, -91.0, -103.0, -92.5), 5: (8.0, -4.0, 8.5, -4.0, 8.0)}
    pulse = {f"plate{bit}_{cycle + 1}_mv": value for bit, values in levels.items()
             for cycle, value in enumerate(values)}
    assert sizing.plate_move(pulse) == pytest.approx(1.5)


def test_plate_move_fails_on_a_missing_cycle():
    levels = {f"plate{bit}_{cycle}_mv": -5.0 for bit in comparator.PULSE_BITS
              for cycle in range(1, comparator.PULSE_CYCLES)}
    del levels["plate5_4_mv"]
    with pytest.raises(KeyError):
        sizing.plate_move(levels)


def test_power_takes_the_worse_code_in_both_orders():
    lines = {line: 10.0 for line in comparator.POWER_FIGURES}
    for first, second, worse in ((0, 63, 0), (63, 0, 63)):
        runs = {}
        for name in sizing.POWER_CORNERS:
            runs[f"power_{name}_code_{first}"] = {**lines, "vdd_plate_uw": 40.0}
            runs[f"power_{name}_code_{second}"] = {**lines, "vdd_plate_uw": 20.0}
        found = sizing.power_rows({"runs": runs})
        assert found["ff_hot"]["worse_code"] == worse
        assert found["ff_hot"]["worse_uw"] == pytest.approx(90.0)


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
    sizes = comparator.Sizes(unit_cap=0.2, switch_width=0.42, reset_share=0.125)
    lines = comparator.core(sizes, code=5).splitlines()

    def line(name):
        return next(text for text in lines if text.startswith(f"{name} "))

    # bit 5 resets through 4 of its 32 fingers and keeps the other 28 on its decode
    assert " w=1.68 " in line("xswitch_p5_reset") and " nf=4 " in line("xswitch_p5_reset")
    assert " w=11.76 " in line("xswitch_p5") and " nf=28 " in line("xswitch_p5")
    assert "cunit_p5 drain_p plate_p5 6.4f" in lines
    assert line("xswitch_p2").startswith("xswitch_p2 plate_p2 vdd_logic vss ")
    assert line("xswitch_p1").startswith("xswitch_p1 plate_p1 vss vss ")
    assert line("xswitch_n2").startswith("xswitch_n2 plate_n2 vss vss ")

    # the reset fingers of bits 3 to 5 hang on the pulse line, and bits 0 to 2 keep a NAND each, held on when selected
    assert all(line(f"xswitch_{side}{bit}_reset").split()[2] == "plate_pulse" for side in "pn" for bit in range(3, 6))
    assert line("xswitch_p0_reset").startswith("xswitch_p0_reset plate_p0 plate_gate_p0 vss ")
    assert line("xswitch_p2_reset").startswith("xswitch_p2_reset plate_p2 plate_gate_p2 vss ")
    assert line("xplate_nand_p0_na").split()[2] == "vss"
    assert line("xplate_nand_p1_na").split()[2] == "vdd_plate"
    assert line("xplate_nand_n0_na").split()[2] == "vdd_plate"
    assert not any(text.startswith(f"xplate_nand_{side}{bit}_") for text in lines for side in "pn" for bit in range(3, 6))
    assert line("xpulse_driver_n").split()[1:3] == ["plate_pulse", "pulse_bar"]

    # with the line from bit 1, only bit 0's one finger keeps its NAND
    long_line = comparator.core(sizes.with_values(line_from_bit=1), code=5).splitlines()
    assert any(text.startswith("xswitch_p1_reset plate_p1 plate_pulse ") for text in long_line)
    assert not any(text.startswith("xplate_nand_p1_") for text in long_line)
    assert any(text.startswith("xplate_nand_p0_") for text in long_line)


def test_gate_drive_gives_every_bit_its_nand():
    lines = comparator.core(comparator.Sizes(plate_drive="gate"), code=5).splitlines()

    def line(name):
        return next(text for text in lines if text.startswith(f"{name} "))

    # a selected bit's reset gate is held on, a deselected bit's follows the pulse
    assert line("xplate_nand_p0_na").split()[2] == "vss"
    assert line("xplate_nand_p1_na").split()[2] == "vdd_plate"
    assert all(line(f"xplate_nand_{side}{bit}_nb").split()[2] == "pulse_bar" for side in "pn" for bit in range(6))
    assert not any("plate_pulse" in text for text in lines)
    with pytest.raises(ValueError):
        comparator.core(comparator.Sizes(plate_drive="nokit"), code=0)


def test_stop_puts_a_device_under_the_tail_gated_by_a_nor_of_the_latch():
    plain = comparator.core(comparator.Sizes(), 0).splitlines()
    assert next(text for text in plain if text.startswith("xtail ")).split()[3] == "vss"
    assert not any(text.startswith("xstop") for text in plain)

    lines = comparator.core(comparator.Sizes(stop_width=16.0), 0).splitlines()

    def line(name):
        return next(text for text in lines if text.startswith(f"{name} "))

    assert line("xtail").split()[1:4] == ["source", "clock_buffered", "tail_bottom"]
    assert line("xstop").split()[1:4] == ["tail_bottom", "running", "vss"]
    assert {line("xstop_nor_na").split()[2], line("xstop_nor_nb").split()[2]} == {"xp", "xn"}
    assert line("xstop_nor_pb").split()[1] == "running" and line("xstop_nor_pa").split()[3] == "vdd_logic"


def test_wiring_splits_routed_and_local_nets():
    lines = comparator.wiring(comparator.Sizes(wiring_cap=2.0, local_wiring_cap=0.5))
    assert "cwire_clock_buffered clock_buffered vss 2f" in lines
    assert "cwire_xp_bar xp_bar vss 0.5f" in lines
    assert "cwire_pulse_chain2 pulse_chain2 vss 0.5f" in lines
    assert "cwire_plate_pulse plate_pulse vss 4f" in lines
    assert not any("running" in text for text in lines)
    stopped = comparator.wiring(comparator.Sizes(stop_width=16.0))
    assert any(text.startswith("cwire_running running ") for text in stopped)


def test_banks_can_sit_on_dp_and_dn():
    lines = comparator.core(comparator.Sizes(bank_node="output"), code=0).splitlines()
    assert any(text.startswith("cunit_p0 dp plate_p0 ") for text in lines)
    assert any(text.startswith("cunit_n0 dn plate_n0 ") for text in lines)
    with pytest.raises(ValueError):
        comparator.core(comparator.Sizes(bank_node="nokit"), code=0)


CLOCK_NETS = {"clk", "clock_bar", "clock_buffered", "pulse_delayed", "pulse_bar", "plate_pulse"}


def clock_loads(text):
    """Every device whose gate is on a clock or pulse net, with its size."""
    loads = []
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("x") and len(fields) > 5 and (fields[2] in CLOCK_NETS or fields[2].startswith("pulse_chain")):
            loads.append(" ".join(fields[2:3] + fields[5:]))
    return sorted(loads)


def test_clock_path_load_does_not_depend_on_the_code():
    # DR22: the plate-reset fingers once hung on the first clock inverter, one a deselected bit, and moved the
    # buffered clock edge by 13 ps between code zero and full code.
    sizes = comparator.Sizes()
    zero = clock_loads(comparator.core(sizes, 0))
    assert zero
    for code in (1, 21, 63, -63):
        assert clock_loads(comparator.core(sizes, code)) == zero


def test_pulse_chain_must_be_odd():
    with pytest.raises(ValueError):
        comparator.core(comparator.Sizes(pulse_stages=2), 0)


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


IDEAL_LATCH = """.subckt core inp inn clk outp outn dp dn xp xn clock_buffered vdd_clock vdd_preamp vdd_latch vdd_logic vdd_plate vdd_output vss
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
    assert sizes.bank_node in ("drain", "output")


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
    # A short form of the study for CI: the decision run at tt on the committed sizes, about the committed trip point,
    # has to agree with the committed figure, so a change to the probe decks that the report does not follow is
    # caught.
    sizes = sizing.load_result()
    recorded = json.loads(sizing.RUNS.read_text())["runs"]["decision_tt_code_0"]
    corner = spice.corners()["tt"]
    figures = spice.run(comparator.decision_deck(sizes, corner, 1e-3 * recorded["trip_mv"]), tmp_path,
                        comparator.DECISION_FIGURES, comparator.DECISION_TIMES)
    assert figures["wrong"] == 0 and figures["repeated_wrong"] == 0
    assert sizing.decision_ps(figures) == pytest.approx(sizing.decision_ps(recorded), rel=0.02)


@pytest.mark.parametrize("worst, expected", [(480.0, 530), (951.0, 1000), (1200.0, 1000)])
def test_decision_goal_keeps_a_tenth_in_hand_within_the_limit(worst, expected):
    row = {"worst_decision_ps": worst, "range_positive_mv": 20.0, "range_negative_mv": 16.0}
    found = sizing.goals(row, limit=1000)
    assert found["decision_ps_max"] == expected
    assert found["range_positive_mv_min"] == pytest.approx(15.0)
    assert found["range_negative_mv_min"] == pytest.approx(12.0)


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

    # 126 units of unit_cap fF at the drawn array's 63 * 0.4211 fF in 581 um2, devices at 12 um2 per um, a third on
    # top of both
    capacitors = 126 * sizes.unit_cap * 581 / (63 * 0.4211)
    devices = 12 * area["width_um"]
    assert area["capacitors_um2"] == pytest.approx(capacitors)
    assert area["total_um2"] == pytest.approx((devices + capacitors) * 4 / 3)
    assert 150 < area["width_um"] < 400


def test_noise_error_against_a_hand_value():
    # 3.09 * 0.3 mV * sqrt(pi / 2 / 9) = 0.3873 mV
    assert sizing.noise_error_mv(300.0, 9) == pytest.approx(0.3873, rel=1e-3)
    assert sizing.noise_error_mv(300.0, 1) == pytest.approx(3 * sizing.noise_error_mv(300.0, 9))


@pytest.mark.parametrize("noise, count", [(0.0, 9), (-300.0, 9), (300.0, 0), (300.0, 8)])
def test_noise_error_refuses_bad_arguments(noise, count):
    with pytest.raises(sizing.SizingError):
        sizing.noise_error_mv(noise, count)


def test_majority_count_is_the_least_odd_count_that_closes_the_budget():
    # with 0.7 mV of step, 0.05 mV of DNL and 286 uV of noise, 0.25 mV is left: 19 leaves 0.2537, 21 leaves 0.2413
    assert sizing.noise_error_mv(286.0, 19) > 0.25 > sizing.noise_error_mv(286.0, 21)
    assert sizing.majority_count(0.7, 0.05, 286.0, 1.0) == 21
    assert sizing.majority_count(0.7, 0.05, 286.0, 1.0, largest=19) is None
    assert sizing.majority_count(0.96, 0.05, 286.0, 1.0) is None


def trim_row(steps):
    row = {f"step_{index}_positive_mv": value for index, value in enumerate(steps)}
    row["mean_step_mv"] = 0.5
    return row


@pytest.mark.parametrize("first, second, expected", [
    ([0.5, 0.62], [0.5, 0.45], "tt step 1 positive"),
    ([0.5, 0.45], [0.5, 0.62], "ff_hot step 1 positive"),
])
def test_step_budget_takes_the_largest_dnl_in_both_orders(first, second, expected):
    found = sizing.step_budget({"tt": trim_row(first), "ff_hot": trim_row(second)}, 0.62, 286.0)
    assert found["dnl"][0] == expected
    assert found["dnl"][1] == pytest.approx(0.12)
    assert found["count"] == sizing.majority_count(0.62, 0.12, 286.0, 1.0)
    assert found["target_mv"] == sizing.STEP_RAISED_MV


def test_step_target_stays_at_the_plan_where_no_count_closes_the_budget():
    found = sizing.step_budget({"ff_hot": trim_row([0.5, 0.74])}, 0.74, 900.0)
    assert found["count"] is None
    assert found["target_mv"] == sizing.STEP_PLAN_MV
    # a step above the raised target keeps the plan's target even where a count closes the budget
    assert sizing.step_budget({"ff_hot": trim_row([0.5, 0.5])}, 0.8, 100.0)["target_mv"] == sizing.STEP_PLAN_MV


def test_changes_list_the_sizes_that_differ():
    before = comparator.Sizes()
    after = before.with_values(tail_width=12.0, plate_drive="gate")
    assert sizing.changes(before, after) == [("tail_width", before.tail_width, 12.0),
                                             ("plate_drive", "line", "gate")]
    assert sizing.changes(before, before) == []


def recorded(powers, decisions=(1091.0, 985.0, 1080.0)):
    return {name: {"power_uw": power, "decision_ps": decision}
            for name, power, decision in zip(sizing.RECORDED_ATTEMPTS, powers, decisions)}


def test_power_verdict_is_out_of_reach_when_every_attempt_misses():
    text = sizing.power_verdict(recorded((829.0, 704.0, 655.0)), 300.0, 1000.0)
    assert text.startswith("The power row is out of reach in this topology.")
    assert all(name.capitalize() in text for name in sizing.RECORDED_ATTEMPTS)
    assert "Attempt 3 draws the least and is 118 % over the power limit." in text


def test_power_verdict_just_past_the_limit_is_still_out_of_reach():
    text = sizing.power_verdict(recorded((829.0, 300.1, 655.0)), 300.0, 1000.0)
    assert "out of reach" in text
    assert "Attempt 2 draws the least and is 0.033 % over the power limit." in text


@pytest.mark.parametrize("powers, best", [((299.0, 704.0, 250.0), "Attempt 3"), ((250.0, 704.0, 299.0), "Attempt 1")])
def test_power_verdict_names_the_attempt_that_meets_the_limit(powers, best):
    text = sizing.power_verdict(recorded(powers), 300.0, 1000.0)
    assert "out of reach" not in text
    assert text.startswith(f"{best} meets the 300 uW power limit at ff_hot")


@pytest.mark.parametrize("change", ["drop", "none", "nan", "text"])
def test_power_verdict_fails_on_a_missing_attempt_figure(change):
    attempts = recorded((829.0, 704.0, 655.0))
    if change == "drop":
        del attempts["attempt 2"]
    else:
        attempts["attempt 2"]["power_uw"] = {"none": None, "nan": math.nan, "text": "704"}[change]
    with pytest.raises(sizing.SizingError):
        sizing.power_verdict(attempts, 300.0, 1000.0)
