import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("noise_window", ROOT / "studies" / "noise_window" / "noise_window.py")
noise_window = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(noise_window)

FIGURES = {"buffer_read": 3.073e-9, "trip_read": 3.232e-9, "noise_step_ps": 2000 / 127}


def test_gated_deck_switches_both_sources_through_the_window():
    deck = (ROOT / "benches" / "noise.spice").read_text()
    gated = noise_window.gated(deck, 1.0787, 0.0777)
    assert "vnoise_p raw_p 0 dc 0 trnoise(0 0 0 0)" in gated
    assert "bgate_p inp clean_p V = v(raw_p)*v(window)" in gated
    assert "bgate_n inn clean_n V = v(raw_n)*v(window)" in gated
    assert "vwindow window 0 pulse(0 1 1.0787n 1p 1p 0.0777n 2n)" in gated
    assert "let typical_count = 50" in gated and "let corner_count = 50" in gated


def test_gated_deck_fails_where_the_sources_are_not_found():
    with pytest.raises(noise_window.StudyError):
        noise_window.gated("vnoise_p inp clean_p dc 0\n.csparam supply={vdd}\n", 1.0, 0.1)


def test_window_edges_fall_halfway_between_noise_samples():
    step = FIGURES["noise_step_ps"] * 1e-3
    found = noise_window.windows(FIGURES)
    assert list(found) == ["reset_phase", "clock_edge_to_buffered_edge", "first_half", "second_half",
                           "latch_trip_to_falling_edge"]
    for start, width in found.values():
        for edge in (start, start + width + 1e-3):
            # two periods on, the edge is still halfway, since a period holds an odd number of steps
            for time in (edge, edge + 4.0):
                assert (time / step) % 1 == pytest.approx(0.5, abs=1e-6)
    first, second = found["first_half"], found["second_half"]
    assert first[0] == pytest.approx(1.073, abs=step)
    assert second[0] + second[1] == pytest.approx(1.232, abs=step)


def shares_text(input_p, input_n, stacked, total):
    device = "inoise_total.m.xstatic.xm{}.msky130_fd_pr__nfet_01v8 = {:g}"
    return "\n".join([f"inoise_total = {total:g}", device.format("input_p", input_p),
                      device.format("input_n", input_n), device.format("stacked_p", stacked),
                      device.format("stacked_n", stacked)])


def test_shares_group_the_devices_by_stage():
    found = noise_window.shares(shares_text(3.0, 3.0, 1.0, math.sqrt(20.0)))
    assert found == pytest.approx({"input": 0.9, "stacked": 0.1}, rel=1e-5)
    assert list(found) == ["input", "stacked"]


def test_shares_fail_when_they_do_not_add_up_or_are_missing():
    with pytest.raises(noise_window.StudyError):
        noise_window.shares(shares_text(3.0, 3.0, 1.0, math.sqrt(25.0)))
    with pytest.raises(noise_window.StudyError):
        noise_window.shares("inoise_total = 1e-4\n")
