import json
import math
import re
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

import numpy
import pytest

from katrim import mc

CASES = Path(__file__).parent / "cases"
CORNERS = mc.corner_names()
RANGES = {"tt": 29.5, "ss_hot": 23.0, "ss_cold": 20.3, "ff_hot": 39.7, "ff_cold": 35.0}


def log_text(vos, range_mv, cover=None):
    """A command.log as the calib bench prints it."""
    cover = range_mv - abs(vos) if cover is None else cover
    trip_full = vos + (range_mv if vos < 0 else -range_mv)
    return (f"vos_mv = {vos:.6g}\ncover_mv = {cover:.6g}\nrange_mv = {range_mv:.6g}\n"
            f"trip_full_mv = {trip_full:.6g}\ncode_full = {63 if vos < 0 else -63}\n"
            f"trials: 33 decisions in 37 cycles\n")


def offsets(corner, samples):
    """Offsets over a few bins that hold unequal counts, different at each corner."""
    shift = CORNERS.index(corner)
    return [round(-6.3 + 2.7 * ((sample * sample + shift) % 7) + 0.11 * shift - 0.001 * sample, 5)
            for sample in range(1, samples + 1)]


def make_runs(folder, samples=6, logs=None):
    """A folder of calib runs at every locked corner, with any run's log replaced from logs."""
    for corner in CORNERS:
        for sample, vos in enumerate(offsets(corner, samples), 1):
            run = folder / f"{corner}_sample_{sample}"
            run.mkdir(parents=True)
            text = (logs or {}).get(run.name, log_text(vos, RANGES[corner] + 0.01 * sample))
            (run / "command.log").write_text(text)
    return folder


def table_of(corners_runs, samples):
    corners = {corner: {"count": len(runs), "runs": runs} for corner, runs in corners_runs.items()}
    return mc.decode(mc.encode(corners, 60.0, samples, 2))


def runs_of(values, covers=None, ranges=None):
    covers = covers or [10.0] * len(values)
    ranges = ranges or [20.0] * len(values)
    return [{"sample": sample, "vos_mv": vos, "cover_mv": cover, "range_mv": range_mv}
            for sample, (vos, cover, range_mv) in enumerate(zip(values, covers, ranges), 1)]


def test_the_bench_log_gives_its_three_figures():
    assert mc.read_log((CASES / "mc_good.txt").read_text()) == {
        "vos_mv": "-7.70508", "cover_mv": "21.8207", "range_mv": "29.5258"}


@pytest.mark.parametrize("case, message", [
    ("mc_no_cover.txt", "no cover_mv printed"),
    ("mc_garbled_vos.txt", "vos_mv is not a finite number"),
    ("mc_cover_twice.txt", "cover_mv printed twice"),
    ("mc_infinite_range.txt", "range_mv is not a finite number"),
    ("mc_nan_offset.txt", "vos_mv is not a finite number"),
    ("mc_bench_failed.txt", "not a figure"),
    ("mc_unit_after_value.txt", "not a figure"),
])
def test_a_garbled_log_fails(case, message):
    with pytest.raises(mc.MonteCarloError, match=message):
        mc.read_log((CASES / case).read_text())


def test_an_empty_log_fails():
    with pytest.raises(mc.MonteCarloError, match="no vos_mv or cover_mv or range_mv"):
        mc.read_log("")


def test_a_good_folder_is_collected_per_corner(tmp_path):
    corners = mc.collect(make_runs(tmp_path / "calib", samples=6), 6)
    assert list(corners) == list(CORNERS)
    tt = corners["tt"]
    assert tt["count"] == 6
    assert [run["sample"] for run in tt["runs"]] == [1, 2, 3, 4, 5, 6]
    assert [run["vos_mv"] for run in tt["runs"]] == [round(vos, 4) for vos in offsets("tt", 6)]
    assert tt["runs"][0]["range_mv"] == pytest.approx(29.51)


@pytest.mark.parametrize("case", ["mc_no_cover.txt", "mc_garbled_vos.txt", "mc_cover_twice.txt",
                                  "mc_infinite_range.txt", "mc_bench_failed.txt"])
def test_one_failed_run_fails_the_collection_and_is_named(tmp_path, case):
    folder = make_runs(tmp_path / "calib", samples=3, logs={"ss_cold_sample_2": (CASES / case).read_text()})
    with pytest.raises(mc.MonteCarloError, match=r"^1 of 15 runs failed: ss_cold_sample_2: "):
        mc.collect(folder, 3)


def test_every_failed_run_is_counted(tmp_path):
    folder = make_runs(tmp_path / "calib", samples=3, logs={"tt_sample_1": "", "ff_cold_sample_3": "",
                                                             "ss_hot_sample_2": "", "ff_hot_sample_1": ""})
    with pytest.raises(mc.MonteCarloError, match=r"^4 of 15 runs failed: .*; and 1 more$"):
        mc.collect(folder, 3)


def test_a_run_without_its_log_fails(tmp_path):
    folder = make_runs(tmp_path / "calib", samples=3)
    (folder / "ff_hot_sample_3" / "command.log").unlink()
    with pytest.raises(mc.MonteCarloError, match="ff_hot_sample_3: no readable command.log"):
        mc.collect(folder, 3)


def test_a_missing_sample_fails(tmp_path):
    folder = make_runs(tmp_path / "calib", samples=3)
    for path in (folder / "tt_sample_2").iterdir():
        path.unlink()
    (folder / "tt_sample_2").rmdir()
    with pytest.raises(mc.MonteCarloError, match="tt_sample_2: no run folder"):
        mc.collect(folder, 3)


def test_a_sample_beyond_the_count_asked_for_fails(tmp_path):
    folder = make_runs(tmp_path / "calib", samples=3)
    with pytest.raises(mc.MonteCarloError, match="tt_sample_3: beyond the 2 samples"):
        mc.collect(folder, 2)


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(mc.MonteCarloError, match="holds no run"):
        mc.collect(tmp_path, 3)


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(mc.MonteCarloError, match="is not a folder"):
        mc.collect(tmp_path / "calib", 3)


@pytest.mark.parametrize("name", ["nokit_sample_1", "tt_sample_0", "tt_sample_01", "tt_sample_x", "tt_1",
                                  "tt_sample_"])
def test_a_folder_name_that_does_not_parse_fails(tmp_path, name):
    folder = make_runs(tmp_path / "calib", samples=2)
    (folder / name).mkdir()
    with pytest.raises(mc.MonteCarloError, match="is not a run folder named CORNER_sample_K"):
        mc.collect(folder, 2)


def test_sigma_and_its_error_against_a_hand_calculation():
    # mean 4, squared deviations 9 + 4 + 1 + 0 + 36 = 50, over n - 1 = 4
    figures = mc.corner_figures("tt", runs_of([1.0, 2.0, 3.0, 4.0, 10.0]))
    assert figures["mean_mv"] == pytest.approx(4.0)
    assert figures["sigma_mv"] == pytest.approx(math.sqrt(12.5))
    assert figures["sigma_error_mv"] == pytest.approx(1.25)
    assert figures["largest_mv"] == pytest.approx(10.0)
    assert figures["need_mv"] == pytest.approx(4.5 * math.sqrt(12.5) + 4.0)
    assert figures["from the two pairs"] == pytest.approx((4.1, math.sqrt(12.5) / 4.1))
    assert figures["from the direct runs"] == pytest.approx((3.93, math.sqrt(12.5) / 3.93))


def test_a_corner_without_a_sizing_estimate_has_none():
    figures = mc.corner_figures("ss_hot", runs_of([1.0, 2.0]))
    assert figures["from the two pairs"] is None
    assert figures["from the direct runs"] is None


def test_one_sample_has_no_sigma():
    with pytest.raises(mc.MonteCarloError, match="at least 2"):
        mc.corner_figures("tt", runs_of([1.0]))


@pytest.mark.parametrize("covers, sample", [([3.0, 2.0, 2.5], 2), ([2.0, 3.0, 2.5], 1), ([3.0, 2.5, 2.0], 3)])
def test_the_worst_cover_is_the_least_in_either_order(covers, sample):
    figures = mc.corner_figures("tt", runs_of([1.0, 2.0, 3.0], covers=covers))
    assert figures["worst_sample"] == sample
    assert figures["worst_cover_mv"] == 2.0


@pytest.mark.parametrize("ranges, least", [([20.0, 19.0], 19.0), ([19.0, 20.0], 19.0)])
def test_the_least_range_in_either_order(ranges, least):
    assert mc.corner_figures("tt", runs_of([1.0, 2.0], ranges=ranges))["least_range_mv"] == least


@pytest.mark.parametrize("values, largest", [([-5.0, 4.0], 5.0), ([4.0, -5.0], 5.0), ([5.0, -4.0], 5.0)])
def test_the_largest_offset_magnitude_in_either_order(values, largest):
    assert mc.corner_figures("tt", runs_of(values))["largest_mv"] == largest


def test_a_cover_just_below_zero_is_not_covered_and_one_just_above_is():
    figures = mc.corner_figures("tt", runs_of([1.0, 2.0, 3.0], covers=[-0.0001, 0.0001, 0.0]))
    assert figures["not_covered"] == 1


def test_a_cover_below_zero_by_less_than_the_rounding_stays_below_zero(tmp_path):
    logs = {"tt_sample_1": log_text(-5.0, 5.0, cover=-4e-05), "tt_sample_2": log_text(-5.0, 5.0, cover=4e-05)}
    corners = mc.collect(make_runs(tmp_path / "calib", samples=2, logs=logs), 2)
    assert [run["cover_mv"] for run in corners["tt"]["runs"]] == [-0.0001, 0.0]
    assert mc.corner_figures("tt", corners["tt"]["runs"])["not_covered"] == 1


@pytest.mark.parametrize("past, verdict", [
    (0.001, "meets the need at every corner, with the smallest margin, 0.00 mV"),
    (-0.001, "falls short of the need at ss_cold, by 0.00 mV"),
])
def test_the_least_range_just_past_the_need_either_way(past, verdict):
    runs = {corner: runs_of([1.0, -2.0, 4.0], ranges=[100.0] * 3) for corner in CORNERS}
    need = mc.corner_figures("ss_cold", runs["ss_cold"])["need_mv"]
    runs["ss_cold"][1]["range_mv"] = need + past
    figures = mc.summarise(table_of(runs, 3))
    assert (figures["ss_cold"]["margin_mv"] < 0) == (past < 0)
    assert verdict in " ".join(mc.conclusions(figures))


@pytest.mark.parametrize("corner", [CORNERS[0], CORNERS[-1]])
def test_the_conclusions_name_the_corner_of_the_worst_cover_and_least_range(corner):
    runs = {name: runs_of([1.0, -2.0], covers=[5.0, 4.0], ranges=[30.0, 25.0]) for name in CORNERS}
    runs[corner][0].update(cover_mv=3.5, range_mv=24.5)
    sentences = mc.conclusions(mc.summarise(table_of(runs, 2)))
    assert sentences[0] == (f"Every one of the 10 samples was covered, and the worst cover of all, 3.50 mV, is at "
                            f"{corner} (sample 1).")
    assert sentences[1] == f"The least range of all, 24.50 mV, is at {corner}."


def test_the_conclusions_count_the_samples_not_covered():
    runs = {name: runs_of([1.0, -2.0], covers=[5.0, 4.0]) for name in CORNERS}
    runs["ss_hot"][1]["cover_mv"] = -0.5
    sentences = mc.conclusions(mc.summarise(table_of(runs, 2)))
    assert sentences[0] == ("1 of the 10 samples was not covered (1 at ss_hot), and the worst cover of all, "
                            "-0.50 mV, is at ss_hot (sample 2).")
    runs["ff_cold"][0]["cover_mv"] = -0.1
    sentences = mc.conclusions(mc.summarise(table_of(runs, 2)))
    assert sentences[0].startswith("2 of the 10 samples were not covered (1 at ss_hot and 1 at ff_cold)")


def test_the_figures_file_reads_back_as_written(tmp_path):
    corners = mc.collect(make_runs(tmp_path / "calib", samples=3), 3)
    table = mc.decode(mc.encode(corners, 1234.0, 3, 4))
    assert table["corners"] == corners
    assert (table["seconds"], table["samples"], table["jobs"]) == (1234.0, 3, 4)


@pytest.mark.parametrize("change, message", [
    (lambda table: table["corners"].pop("ff_cold"), "not the locked"),
    (lambda table: table.update(corners=3), "not the locked"),
    (lambda table: table["corners"]["tt"].update(count=4), "does not hold a count and 3 runs"),
    (lambda table: table["corners"]["tt"]["runs"].reverse(), "run 1 is not sample 1"),
    (lambda table: table["corners"]["tt"]["runs"][1].update(cover_mv="7"), "no finite cover_mv"),
    (lambda table: table["corners"]["tt"]["runs"][1].pop("vos_mv"), "no finite vos_mv"),
    (lambda table: table.pop("jobs"), "not what the collector writes"),
    (lambda table: table.update(samples=1), "at least 2 samples"),
])
def test_a_garbled_figures_file_fails(tmp_path, change, message):
    table = json.loads(mc.encode(mc.collect(make_runs(tmp_path / "calib", samples=3), 3), 60.0, 3, 2))
    change(table)
    with pytest.raises(mc.MonteCarloError, match=message):
        mc.decode(json.dumps(table))


def test_a_figures_file_that_is_not_json_fails():
    with pytest.raises(mc.MonteCarloError, match="not what the collector writes"):
        mc.decode("{\"seconds\": 60,")


def collected(tmp_path, samples=6):
    doc = tmp_path / "doc"
    doc.mkdir()
    folder = make_runs(tmp_path / "calib", samples=samples)
    assert mc.main(["--collect", str(folder), "--seconds", "1500", "--samples", str(samples), "--jobs", "2",
                    "--doc", str(doc)]) == 0
    return doc


def test_the_drawing_bars_are_the_counts_of_the_figures_file(tmp_path):
    doc = collected(tmp_path, samples=20)
    table = json.loads((doc / mc.RUNS).read_text())
    root = ElementTree.parse(doc / mc.DRAWING).getroot()
    bars = [element for element in root.iter() if element.tag.endswith("rect") and "data-corner" in element.attrib]
    drawn = {}
    for bar in bars:
        drawn.setdefault(bar.attrib["data-corner"], {})[int(bar.attrib["data-bin"])] = float(bar.attrib["height"])
    assert list(drawn) == list(CORNERS)

    tallest = max(height for corner in drawn.values() for height in corner.values())
    most = max(Counter(math.floor(run["vos_mv"]) for run in entry["runs"]).most_common(1)[0][1]
               for entry in table["corners"].values())
    scale = tallest / most
    for corner, entry in table["corners"].items():
        counts = Counter(math.floor(run["vos_mv"]) for run in entry["runs"])
        assert len(set(counts.values())) > 1
        assert set(counts) <= set(drawn[corner])
        for left, height in drawn[corner].items():
            assert height == pytest.approx(counts.get(left, 0) * scale, abs=0.01)


def test_the_drawing_marks_each_corner_least_range(tmp_path):
    doc = collected(tmp_path)
    table = json.loads((doc / mc.RUNS).read_text())
    root = ElementTree.parse(doc / mc.DRAWING).getroot()
    for corner, entry in table["corners"].items():
        least = min(run["range_mv"] for run in entry["runs"])
        lines = sorted((element for element in root.iter()
                        if element.tag.endswith("line") and element.attrib.get("data-corner") == corner),
                       key=lambda element: float(element.attrib["data-range"]))
        assert [float(line.attrib["data-range"]) for line in lines] == pytest.approx([-least, least])
        bars = {int(element.attrib["data-bin"]): element for element in root.iter()
                if element.tag.endswith("rect") and element.attrib.get("data-corner") == corner}
        for line in lines:
            bar = bars[math.floor(float(line.attrib["data-range"]))].attrib
            assert float(bar["x"]) - 0.5 <= float(line.attrib["x1"]) <= float(bar["x"]) + float(bar["width"]) + 0.5


def test_the_report_is_what_the_figures_file_gives(tmp_path):
    doc = collected(tmp_path)
    written = (doc / mc.REPORT).read_text(), (doc / mc.DRAWING).read_text()
    assert mc.main(["--report", "--doc", str(doc)]) == 0
    assert ((doc / mc.REPORT).read_text(), (doc / mc.DRAWING).read_text()) == written

    table = json.loads((doc / mc.RUNS).read_text())
    report = written[0]
    assert report.splitlines()[0].startswith("<!-- Written by katrim/mc.py from doc/mc_runs.json when make mc runs")
    assert "6 mismatch samples a corner with seeds 1 to 6, as 2 parallel jobs, in 25.0 minutes" in report
    for corner, entry in table["corners"].items():
        values = numpy.array([run["vos_mv"] for run in entry["runs"]])
        sigma = numpy.std(values, ddof=1)
        least = min(run["range_mv"] for run in entry["runs"])
        worst = min(entry["runs"], key=lambda run: run["cover_mv"])
        estimate = mc.SIZING_SIGMA_MV["from the two pairs"].get(corner)
        ratio = "none" if estimate is None else f"{sigma / estimate:.2f}"
        offset_row = (rf"\| {corner} \| 6 \| {values.mean():.2f} \| {sigma:.2f} \| {sigma / math.sqrt(10):.2f} "
                      rf"\| [^|]+ \| {ratio} \| .* \| {abs(values).max():.2f} \|")
        assert re.search(offset_row, report), corner
        need = 4.5 * sigma + abs(values.mean())
        coverage_row = (f"| {corner} | {least:.2f} | {need:.2f} | {least - need:.2f} | {worst['cover_mv']:.2f} "
                        f"| {worst['sample']} | 0 |")
        assert coverage_row in report


def test_a_failed_collection_writes_nothing_and_says_why_on_one_line(tmp_path, capsys):
    doc = tmp_path / "doc"
    doc.mkdir()
    folder = make_runs(tmp_path / "calib", samples=2, logs={"tt_sample_1": ""})
    assert mc.main(["--collect", str(folder), "--seconds", "60", "--samples", "2", "--jobs", "1",
                    "--doc", str(doc)]) == 1
    assert list(doc.iterdir()) == []
    message = capsys.readouterr().err
    assert message.startswith("error: 1 of 10 runs failed: tt_sample_1: ")
    assert message.count("\n") == 1


@pytest.mark.parametrize("arguments, message", [
    (["--seconds", "60", "--samples", "2"], "needs --seconds, --samples and --jobs"),
    (["--seconds", "60", "--samples", "1", "--jobs", "1"], "at least 2 samples"),
    (["--seconds", "60", "--samples", "2", "--jobs", "0"], "at least one job"),
    (["--seconds", "-1", "--samples", "2", "--jobs", "1"], "not negative"),
    (["--seconds", "nan", "--samples", "2", "--jobs", "1"], "not negative"),
    (["--seconds", "60", "--samples", "two", "--jobs", "1"], "invalid int value"),
])
def test_bad_collect_arguments_fail_on_one_line(tmp_path, capsys, arguments, message):
    folder = make_runs(tmp_path / "calib", samples=2)
    assert mc.main(["--collect", str(folder), *arguments, "--doc", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert message in error
    assert error.count("\n") == 1


def test_a_report_without_a_figures_file_fails(tmp_path, capsys):
    assert mc.main(["--report", "--doc", str(tmp_path)]) == 1
    assert "cannot read the figures file" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_the_report_takes_its_run_from_the_figures_file(tmp_path, capsys):
    doc = collected(tmp_path)
    assert mc.main(["--report", "--samples", "6", "--doc", str(doc)]) == 1
    assert "from the figures file" in capsys.readouterr().err


def test_no_mode_fails(capsys):
    assert mc.main([]) == 1
    assert "one of the arguments --collect --report is required" in capsys.readouterr().err



def test_the_committed_report_and_drawing_are_what_the_committed_figures_give(tmp_path):
    for name in (mc.RUNS, mc.REPORT, mc.DRAWING):
        (tmp_path / name).write_text((mc.DOC / name).read_text())
    assert mc.main(["--report", "--doc", str(tmp_path)]) == 0
    for name in (mc.REPORT, mc.DRAWING):
        assert (tmp_path / name).read_text() == (mc.DOC / name).read_text(), name
