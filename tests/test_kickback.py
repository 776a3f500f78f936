import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from katrim import kickback, spice
from katrim.noise import read_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DECK = ROOT / "benches" / "kickback.spice"
PORTS = "vdd vss clk inp inn t5 t4 t3 t2 t1 t0 sign outp outn"
START, STOP, STEP = 2.9e-9, 4.9e-9, 10e-12


def pulses(times, peaks):
    """Gaussian pulses of 20 ps width, each given as its time and height."""
    values = np.zeros_like(times)
    for when, height in peaks:
        values += height * np.exp(-0.5 * ((times - when) / 20e-12) ** 2)
    return values


def grid(start=START - 2 * STEP, stop=STOP + 2 * STEP, step=STEP):
    return start + step * np.arange(round((stop - start) / step) + 1)


def write_waveform(path, times, differential, common):
    np.savetxt(path, np.column_stack([times, differential, times, common]), fmt="%.8e")


def run_log(**changes):
    text = (CASES / "kickback_run.txt").read_text()
    for name, value in changes.items():
        pattern = re.compile(rf"^{name} = .*$", re.MULTILINE)
        text = pattern.sub("" if value is None else f"{name} = {value}", text)
    return text


def whole_run(folder, heights=None):
    """A run folder with the case log and a file for every level and side, each a pulse of the height given for
    its file name, 1 mV where none is given, on the rising edge and half of it the other way on the falling edge."""
    heights = heights or {}
    times = grid()
    (folder / "run.log").write_text(run_log())
    for number in range(1, len(kickback.LEVELS_MV) + 1):
        for side in kickback.SIDES:
            name = kickback.file_name(number, side)
            height = heights.get(name, 1e-3)
            differential = pulses(times, [(3.1e-9, height), (4.1e-9, -height / 2)])
            write_waveform(folder / name, times, differential, differential / 3)
    return folder


@pytest.mark.parametrize("positive, negative", [(3e-3, -2e-3), (2e-3, -3e-3)])
def test_peak_takes_the_larger_magnitude_of_either_sign(positive, negative):
    times = grid()
    values = pulses(times, [(3.1e-9, positive), (4.1e-9, negative)])
    assert kickback.peak(times, values, START, STOP) == pytest.approx(3e-3, rel=1e-6)


def test_peak_leaves_out_what_lies_outside_the_window():
    times = grid(2.5e-9, 5.3e-9)
    values = pulses(times, [(2.7e-9, 9e-3), (3.5e-9, -1e-3), (5.1e-9, 9e-3)])
    assert kickback.peak(times, values, START, STOP) == pytest.approx(1e-3, rel=1e-6)


def test_peak_reads_a_ramp_at_the_window_end():
    # a ramp through the window's end has its largest magnitude there, between two points
    times = np.array([2.8e-9, 4.0e-9, 4.8e-9, 5.0e-9])
    values = np.array([0.0, 0.0, 0.0, -4e-3])
    assert kickback.peak(times, values, START, STOP) == pytest.approx(2e-3)


def test_peak_fails_on_a_waveform_short_of_the_window():
    times = grid(START, 4.5e-9)
    with pytest.raises(kickback.KickbackError):
        kickback.peak(times, np.zeros_like(times), START, STOP)


@pytest.mark.parametrize("first, second", [(1.2, 3.4), (3.4, 1.2)])
def test_worst_over_levels_in_both_orders(first, second):
    peaks = [kickback.Peaks(5.0, first, second), kickback.Peaks(-200.0, second, first)]
    differential, common = kickback.worst(peaks)
    assert differential.differential_mv == 3.4 and common.common_mv == 3.4
    assert differential.level_mv == (-200.0 if second > first else 5.0)
    assert common.level_mv == (5.0 if second > first else -200.0)
    assert kickback.worst(list(reversed(peaks))) == (differential, common)


@pytest.mark.parametrize("worst_file, other_file, level", [
    ("kickback_03_negative.txt", "kickback_07_positive.txt", -5.0),
    ("kickback_07_positive.txt", "kickback_03_negative.txt", 100.0),
])
def test_post_finds_the_worst_level_in_both_orders(tmp_path, capsys, worst_file, other_file, level):
    whole_run(tmp_path, {worst_file: -4.2e-3, other_file: 4.1e-3})
    kickback.post(tmp_path)
    printed = read_figures(capsys.readouterr().out)
    assert printed["v_mv"] == pytest.approx(4.2, rel=1e-6)
    assert printed["common_mv"] == pytest.approx(4.2 / 3, rel=1e-6)
    assert printed["worst_level_mv"] == level
    assert printed["common_level_mv"] == level
    assert printed["v_mv_plus_1"] == pytest.approx(1.0, rel=1e-6)
    assert len([name for name in printed if name.startswith("v_mv_")]) == 16


def test_read_the_case_waveform():
    times, differential, common = kickback.read_disturbance(CASES / "kickback_waveform.txt", START, STOP, STEP)
    assert times[0] <= START and times[-1] >= STOP
    assert len(times) == len(differential) == len(common) > 400


@pytest.mark.parametrize("name, says", [
    ("kickback_garbled.txt", "not numeric"),
    ("kickback_short.txt", "does not cover the window"),
    ("kickback_empty.txt", "fewer than two points"),
    ("kickback_unordered.txt", "do not rise"),
    ("kickback_coarse.txt", "longer than the transient's largest"),
    ("kickback_absent.txt", "cannot read"),
])
def test_waveform_must_be_whole(name, says):
    with pytest.raises(kickback.KickbackError, match=says):
        kickback.read_disturbance(CASES / name, START, STOP, STEP)


@pytest.mark.parametrize("first, last, fails", [
    (START, STOP, False),
    (START + 1e-13, STOP, True),
    (START, STOP - 1e-13, True),
])
def test_waveform_must_reach_both_ends_of_the_window(tmp_path, first, last, fails):
    times = np.linspace(first, last, math.ceil((last - first) / STEP) + 1)
    write_waveform(tmp_path / "cover.txt", times, np.zeros_like(times), np.zeros_like(times))
    if fails:
        with pytest.raises(kickback.KickbackError, match="does not cover the window"):
            kickback.read_disturbance(tmp_path / "cover.txt", START, STOP, STEP)
    else:
        kickback.read_disturbance(tmp_path / "cover.txt", START, STOP, STEP)


@pytest.mark.parametrize("longest, fails", [(1.0005 * STEP, False), (1.002 * STEP, True)])
def test_waveform_step_just_past_the_largest(tmp_path, longest, fails):
    times = grid()
    times[150:] += longest - STEP
    write_waveform(tmp_path / "step.txt", times, np.zeros_like(times), np.zeros_like(times))
    if fails:
        with pytest.raises(kickback.KickbackError, match="longer than the transient's largest"):
            kickback.read_disturbance(tmp_path / "step.txt", START, STOP, STEP)
    else:
        kickback.read_disturbance(tmp_path / "step.txt", START, STOP, STEP)


def test_waveform_fails_on_a_value_that_is_not_finite(tmp_path):
    lines = (CASES / "kickback_waveform.txt").read_text().splitlines()
    fields = lines[150].split()
    lines[150] = " ".join(fields[:3] + ["nan"])
    (tmp_path / "nan.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(kickback.KickbackError, match="four finite numbers"):
        kickback.read_disturbance(tmp_path / "nan.txt", START, STOP, STEP)


def test_waveform_fails_when_its_two_vectors_disagree_in_time(tmp_path):
    times = grid()
    np.savetxt(tmp_path / "skew.txt", np.column_stack([times, times * 0, times + 1e-12, times * 0]))
    with pytest.raises(kickback.KickbackError, match="different times"):
        kickback.read_disturbance(tmp_path / "skew.txt", START, STOP, STEP)


def test_post_fails_on_a_missing_file(tmp_path):
    whole_run(tmp_path)
    (tmp_path / "kickback_05_negative.txt").unlink()
    with pytest.raises(kickback.KickbackError, match="cannot read"):
        kickback.post(tmp_path)


@pytest.mark.parametrize("case", ["kickback_garbled.txt", "kickback_short.txt"])
def test_post_fails_on_a_bad_file_among_good_ones(tmp_path, case):
    whole_run(tmp_path)
    shutil.copy(CASES / case, tmp_path / "kickback_08_positive.txt")
    with pytest.raises(kickback.KickbackError):
        kickback.post(tmp_path)


def test_post_fails_on_a_run_with_no_files(tmp_path):
    (tmp_path / "run.log").write_text(run_log())
    with pytest.raises(kickback.KickbackError, match="cannot read"):
        kickback.post(tmp_path)
    (tmp_path / "run.log").write_text(run_log(files="0"))
    with pytest.raises(kickback.KickbackError, match="wrote no file"):
        kickback.post(tmp_path)


def test_post_fails_on_a_stray_file(tmp_path):
    whole_run(tmp_path)
    shutil.copy(tmp_path / "kickback_08_positive.txt", tmp_path / "kickback_09_positive.txt")
    with pytest.raises(kickback.KickbackError, match="no level wrote"):
        kickback.post(tmp_path)


@pytest.mark.parametrize("changes, says", [
    ({"trip_uv": None}, "did not print trip_uv"),
    ({"files": None}, "did not print files"),
    ({"window_stop_ns": None}, "did not print window_stop_ns"),
    ({"largest_step_ps": "5ps"}, "not a number"),
    ({"files": "15"}, "wrote 15 files"),
    ({"level_mv_8": None}, "not the plan's"),
    ({"level_mv_3": "4"}, "not the plan's"),
    ({"window_stop_ns": "2.5"}, "not usable"),
])
def test_post_fails_on_a_missing_or_garbled_figure(tmp_path, changes, says):
    whole_run(tmp_path)
    (tmp_path / "run.log").write_text(run_log(**changes))
    with pytest.raises(kickback.KickbackError, match=says):
        kickback.post(tmp_path)


def test_post_fails_without_its_folder(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert kickback.main([]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert kickback.main([]) == 1


def stand_in(kick_p, kick_n, total=100e-15, offset=3e-3, outputs="right"):
    """A behavioural comparator whose inputs are capacitors only, so that the clock's 50 ps ramps inject a known
    charge through kick_p and kick_n. The latch follows the input while the clock is above 90 % of the supply,
    which it leaves 5 ps into the falling ramp, before the falling kick has grown. The outputs hold the decision
    of the last high clock, or its opposite when outputs is "reversed"."""
    sense = "" if outputs == "right" else "-"
    lines = [
        f".subckt comparator {PORTS}",
        f"bx x 0 v=v(inp)-v(inn)-{offset:g}",
        "bon on 0 v=0.5*(1+tanh(100*(v(clk)-0.9*v(vdd))))",
        "bxp xp 0 v=v(vdd)*v(on)*0.5*(1+tanh(1e9*v(x)))",
        "bxn xn 0 v=v(vdd)*v(on)*0.5*(1-tanh(1e9*v(x)))",
        "bheld 0 held i=1e-3*v(on)*(v(xp)-v(xn)-v(held))",
        "cheld held 0 1f",
        "rheld held 0 1e12",
        f"bup drive_p 0 v=v(vdd)*0.5*(1+tanh({sense}20*v(held)))",
        f"bdown drive_n 0 v=v(vdd)*0.5*(1-tanh({sense}20*v(held)))",
        "rp drive_p outp 4k",
        "rn drive_n outn 4k",
        f"ckick_p clk inp {kick_p:g}",
        f"ckick_n clk inn {kick_n:g}",
        f"cinput_p inp 0 {total - kick_p:g}",
        f"cinput_n inn 0 {total - kick_n:g}",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def with_stand_in(dut, vdd=1.8):
    title, rest = DECK.read_text().split("\n", 1)
    return f"{title}\n.param vdd={vdd:g}\n{dut}{rest}"


def test_disturbance_against_a_hand_calculation(tmp_path, capsys):
    # The clock ramps 1.8 V in 50 ps, so 0.2 fF from the clock carries 7.2 uA into inp for 50 ps, and the 1 kOhm
    # source with 100 fF on the node, tau = 100 ps, reaches 7.2 mV (1 - exp(-0.5)) = 2.833 mV at the ramp's end.
    # Only inp is kicked, so the common-mode disturbance is half the differential one.
    kick, total, ramp, resistance = 0.2e-15, 100e-15, 50e-12, 1e3
    current = kick * 1.8 / ramp
    hand = current * resistance * (1 - math.exp(-ramp / (resistance * total)))
    assert 1e3 * hand == pytest.approx(2.833, abs=1e-3)

    figures = spice.run(with_stand_in(stand_in(kick, 0.0, total)), tmp_path, ["trip_uv", "files"])
    assert figures["trip_uv"] == pytest.approx(3000.0, abs=0.5)
    assert figures["files"] == 16

    shutil.copy(tmp_path / "ngspice.txt", tmp_path / "run.log")
    kickback.post(tmp_path)
    printed = read_figures(capsys.readouterr().out)
    assert printed["v_mv"] == pytest.approx(1e3 * hand, rel=2e-3)
    assert printed["common_mv"] == pytest.approx(1e3 * hand / 2, rel=2e-3)
    for level in kickback.LEVELS_MV:
        assert printed[f"v_mv_plus_{level:g}"] == pytest.approx(1e3 * hand, rel=2e-3)
        assert printed[f"v_mv_minus_{level:g}"] == pytest.approx(1e3 * hand, rel=2e-3)

    # the rising clock pushes inp up, so the differential disturbance after the rising edge is positive
    times, differential, common = kickback.read_disturbance(tmp_path / "kickback_01_negative.txt", START, STOP, STEP)
    end_of_ramp = np.argmin(np.abs(times - 3.025e-9))
    assert differential[end_of_ramp] == pytest.approx(hand, rel=2e-3)
    assert common[end_of_ramp] == pytest.approx(hand / 2, rel=2e-3)


def test_bench_stops_on_a_decision_against_the_input(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(with_stand_in(stand_in(0.2e-15, 0.0, outputs="reversed")), tmp_path, ["trip_uv", "files"])
    output = (tmp_path / "ngspice.txt").read_text()
    assert "decided against its input" in output
    assert not re.search(r"^files = ", output, re.M)
    assert not list(tmp_path.glob("kickback_*.txt"))
