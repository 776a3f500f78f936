import argparse
import json
import math
import re
import statistics
import sys
from decimal import ROUND_FLOOR, ROUND_HALF_EVEN, Decimal, InvalidOperation
from pathlib import Path

from katrim import spice

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc"
RUNS = "mc_runs.json"
REPORT = "monte_carlo.md"
DRAWING = "mc_histograms.svg"
GENERATOR = "python3 -m katrim.mc --collect (make mc)"
FIGURES = ("vos_mv", "cover_mv", "range_mv")
COVERAGE_SIGMAS = 4.5
LEAST_SAMPLES = 2
QUANTUM = Decimal("0.0001")
RUN_NAME = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>[1-9]\d*)$")
TRIALS = re.compile(r"^\s*trials: \d+ decisions in \d+ cycles\s*$")
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")

# whole preamp's offset sigma in mV, from the Offset section of doc/sizing.md
SIZING_SIGMA_MV = {
    "from the two pairs": {"tt": 4.1, "ss_cold": 4.27, "ff_hot": 4.08},
    "from the direct runs": {"tt": 3.93, "ss_cold": 4.21},
}


class MonteCarloError(RuntimeError):
    """The Monte Carlo runs cannot be collected or reported: a failed or missing run, a garbled figure, a folder
    that is not a run, or a figures file that does not hold what the collector writes."""


class Parser(argparse.ArgumentParser):
    """argparse would print its usage and exit with 2, so a bad argument raises instead and exits with 1 on one
    line, as any other error does."""

    def error(self, message):
        raise MonteCarloError(message)


def corner_names():
    """The locked corners, in the order of the limits file."""
    try:
        return tuple(spice.corners())
    except spice.SpiceError as error:
        raise MonteCarloError(str(error)) from None


def read_log(text):
    """The text of vos_mv, cover_mv and range_mv in one run's command.log. Every other line must be a finite figure
    or the bench's count of trials."""
    printed = {}
    for line in text.splitlines():
        if not line.strip() or TRIALS.match(line):
            continue
        match = spice.FIGURE.match(line)
        if not match:
            raise MonteCarloError(f"a line that is not a figure: {line.strip()!r}")
        name, value = match.groups()
        if name in printed:
            raise MonteCarloError(f"{name} printed twice")
        if not NUMBER.match(value) or not math.isfinite(float(value)):
            raise MonteCarloError(f"{name} is not a finite number: {value!r}")
        printed[name] = value

    missing = [name for name in FIGURES if name not in printed]
    if missing:
        raise MonteCarloError(f"no {' or '.join(missing)} printed")
    return {name: printed[name] for name in FIGURES}


def rounded(text, rounding=ROUND_HALF_EVEN):
    try:
        return float(Decimal(text).quantize(QUANTUM, rounding=rounding)) + 0.0
    except InvalidOperation:
        raise MonteCarloError(f"{text} is too large to round to {QUANTUM} mV") from None


def row(sample, printed):
    # Covers round down, so that a cover a little below zero stays below zero and is counted as not covered.
    return {"sample": sample, "vos_mv": rounded(printed["vos_mv"]),
            "cover_mv": rounded(printed["cover_mv"], ROUND_FLOOR), "range_mv": rounded(printed["range_mv"])}


def check_arguments(seconds, samples, jobs):
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not math.isfinite(seconds) or seconds < 0:
        raise MonteCarloError(f"the wall time must be a finite number of seconds, not negative, got {seconds!r}")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < LEAST_SAMPLES:
        raise MonteCarloError(f"a sigma needs at least {LEAST_SAMPLES} samples a corner, got {samples!r}")
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise MonteCarloError(f"the run needs at least one job, got {jobs!r}")


def collect(folder, samples):
    """Each locked corner's runs in folder, samples 1 to samples, as rows of the sample number and its rounded
    figures. Every failed or missing run is counted, and any of them fails the collection."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MonteCarloError(f"{folder} is not a folder")
    names = corner_names()

    # run folders by corner
    found = {corner: {} for corner in names}
    for run in sorted(folder.iterdir()):
        match = RUN_NAME.match(run.name)
        if not match or match["corner"] not in found or not run.is_dir():
            raise MonteCarloError(f"{run} is not a run folder named CORNER_sample_K at a locked corner")
        found[match["corner"]][int(match["sample"])] = run
    if not any(found.values()):
        raise MonteCarloError(f"{folder} holds no run")

    # figures of every sample
    corners, failures = {}, []
    for corner in names:
        rows = []
        for sample in sorted(set(found[corner]) | set(range(1, samples + 1))):
            run = found[corner].get(sample)
            try:
                if sample > samples:
                    raise MonteCarloError(f"beyond the {samples} samples asked for")
                if run is None:
                    raise MonteCarloError("no run folder")
                try:
                    text = (run / "command.log").read_text()
                except (OSError, UnicodeDecodeError) as error:
                    raise MonteCarloError(f"no readable command.log ({error})") from None
                rows.append(row(sample, read_log(text)))
            except MonteCarloError as error:
                failures.append(f"{corner}_sample_{sample}: {error}")
        corners[corner] = {"count": len(rows), "runs": rows}

    if failures:
        shown = "; ".join(failures[:3]) + (f"; and {len(failures) - 3} more" if len(failures) > 3 else "")
        raise MonteCarloError(f"{len(failures)} of {samples * len(names)} runs failed: {shown}")
    return corners


def encode(corners, seconds, samples, jobs):
    """The figures file's text, one sample a line."""
    lines = ["{", f' "generator": {json.dumps(GENERATOR)},', f' "seconds": {json.dumps(seconds)},',
             f' "samples": {json.dumps(samples)},', f' "jobs": {json.dumps(jobs)},', ' "corners": {']
    for number, (corner, entry) in enumerate(corners.items()):
        rows = ",\n".join(f"    {json.dumps(sample)}" for sample in entry["runs"])
        closing = "," if number < len(corners) - 1 else ""
        lines += [f"  {json.dumps(corner)}: {{", f'   "count": {entry["count"]},', '   "runs": [', rows, "   ]",
                  f"  }}{closing}"]
    lines += [" }", "}"]
    return "\n".join(lines) + "\n"


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def decode(text):
    """The figures file's table, checked to hold every locked corner with the samples 1 to samples in order, each
    with finite figures."""
    try:
        table = json.loads(text)
        seconds, samples, jobs, corners = table["seconds"], table["samples"], table["jobs"], table["corners"]
    except (ValueError, KeyError, TypeError) as error:
        raise MonteCarloError(f"the figures file is not what the collector writes: {error!r}") from None
    check_arguments(seconds, samples, jobs)

    names = corner_names()
    if not isinstance(corners, dict) or list(corners) != list(names):
        held = list(corners) if isinstance(corners, dict) else corners
        raise MonteCarloError(f"the figures file holds corners {held!r}, not the locked {list(names)}")
    for corner, entry in corners.items():
        runs = entry.get("runs") if isinstance(entry, dict) else None
        if not isinstance(runs, list) or entry.get("count") != len(runs) or len(runs) != samples:
            raise MonteCarloError(f"{corner} does not hold a count and {samples} runs")
        for sample, run in enumerate(runs, 1):
            if not isinstance(run, dict) or run.get("sample") != sample or isinstance(run.get("sample"), bool):
                raise MonteCarloError(f"{corner} run {sample} is not sample {sample}")
            garbled = [name for name in FIGURES if not finite(run.get(name))]
            if garbled:
                raise MonteCarloError(f"{corner} sample {sample} has no finite {' or '.join(garbled)}")
    return table


def load(path):
    """The table of a figures file written by --collect."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MonteCarloError(f"cannot read the figures file {path}: {error}") from None
    return decode(text)


def worst_cover(runs):
    """The run of least cover, the earlier sample on a tie."""
    return min(runs, key=lambda run: (run["cover_mv"], run["sample"]))


def corner_figures(corner, runs):
    """Offset statistics, the least range, the worst cover and the coverage need of one corner's runs."""
    offsets = [run["vos_mv"] for run in runs]
    count = len(offsets)
    if count < LEAST_SAMPLES:
        raise MonteCarloError(f"{corner} has {count} samples, and a sigma needs at least {LEAST_SAMPLES}")
    mean = statistics.fmean(offsets)
    sigma = statistics.stdev(offsets)
    worst = worst_cover(runs)
    figures = {
        "count": count,
        "mean_mv": mean,
        "sigma_mv": sigma,
        "sigma_error_mv": sigma / math.sqrt(2 * (count - 1)),
        "largest_mv": max(abs(offset) for offset in offsets),
        "least_range_mv": min(run["range_mv"] for run in runs),
        "need_mv": COVERAGE_SIGMAS * sigma + abs(mean),
        "worst_cover_mv": worst["cover_mv"],
        "worst_sample": worst["sample"],
        "not_covered": sum(1 for run in runs if run["cover_mv"] < 0),
    }
    figures["margin_mv"] = figures["least_range_mv"] - figures["need_mv"]
    for method, estimates in SIZING_SIGMA_MV.items():
        estimate = estimates.get(corner)
        figures[method] = None if estimate is None else (estimate, sigma / estimate)
    return figures


def summarise(table):
    """Every figure of the report, per corner, from the figures file's table."""
    return {corner: corner_figures(corner, entry["runs"]) for corner, entry in table["corners"].items()}


def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def span(ratios):
    low, high = min(ratios), max(ratios)
    return f"{low:.2f} times" if f"{low:.2f}" == f"{high:.2f}" else f"{low:.2f} to {high:.2f} times"


def conclusions(figures):
    """One plain sentence for each finding that holds across the corners."""
    total = sum(corner["count"] for corner in figures.values())
    uncovered = {name: corner["not_covered"] for name, corner in figures.items() if corner["not_covered"]}
    worst = min(figures, key=lambda name: figures[name]["worst_cover_mv"])
    where = f"{figures[worst]['worst_cover_mv']:.2f} mV, is at {worst} (sample {figures[worst]['worst_sample']})"
    if not uncovered:
        sentences = [f"Every one of the {total} samples was covered, and the worst cover of all, {where}."]
    else:
        count = sum(uncovered.values())
        verb = "was" if count == 1 else "were"
        places = listed(f"{number} at {name}" for name, number in uncovered.items())
        sentences = [f"{count} of the {total} samples {verb} not covered ({places}), and the worst cover of all, "
                     f"{where}."]

    narrow = min(figures, key=lambda name: figures[name]["least_range_mv"])
    sentences.append(f"The least range of all, {figures[narrow]['least_range_mv']:.2f} mV, is at {narrow}.")

    short = [name for name, corner in figures.items() if corner["margin_mv"] < 0]
    tightest = min(figures, key=lambda name: figures[name]["margin_mv"])
    margin = figures[tightest]["margin_mv"]
    if not short:
        sentences.append(f"The least range meets the need at every corner, with the smallest margin, "
                         f"{margin:.2f} mV, at {tightest}.")
    elif len(short) == 1:
        sentences.append(f"The least range falls short of the need at {tightest}, by {-margin:.2f} mV.")
    else:
        sentences.append(f"The least range falls short of the need at {listed(short)}, by as much as "
                         f"{-margin:.2f} mV at {tightest}.")

    comparisons = []
    for method in SIZING_SIGMA_MV:
        compared = {name: corner[method][1] for name, corner in figures.items() if corner[method] is not None}
        if compared:
            comparisons.append(f"{span(compared.values())} the sigma {method} at {listed(compared)}")
    if comparisons:
        count = min(corner["count"] for corner in figures.values())
        sentences.append(f"Against the sizing report, the measured sigma is {', and '.join(comparisons)}.")
        sentences.append(f"A sigma from {count} samples has a statistical error of "
                         f"{100 / math.sqrt(2 * (count - 1)):.1f} %.")
    return sentences


def estimate_cells(estimate):
    if estimate is None:
        return ["none", "none"]
    return [f"{estimate[0]:.2f}", f"{estimate[1]:.2f}"]


def table_row(cells):
    return "| " + " | ".join(cells) + " |"


def report(table):
    """The Monte Carlo report, written from the figures file's table alone."""
    figures = summarise(table)
    names = list(figures)
    samples, jobs, minutes = table["samples"], table["jobs"], table["seconds"] / 60

    lines = ["<!-- Written by katrim/mc.py from doc/mc_runs.json when make mc runs. Do not edit it by hand. -->",
             "# Monte Carlo of the calibration", "",
             f"`make mc` ran the calib bench on the pre-layout netlist at {listed(names)}, {samples} mismatch "
             f"samples a corner with seeds 1 to {samples}, as {jobs} parallel jobs, in {minutes:.1f} minutes of wall "
             f"time. Each sample gives its untrimmed offset (the trip point at trim code zero), the trim range in "
             f"the direction that cancels it, and its cover, which is that range less the offset's magnitude.", "",
             "## Offset", "",
             "The sigma is the sample standard deviation of the offset, and its statistical error is "
             "sigma/sqrt(2(n-1)) for n samples. The sizing report's estimates of the whole preamp's sigma come from "
             "its Monte Carlo of the two pairs and from its direct runs (doc/sizing.md, section Offset), and each "
             "ratio is the measured sigma over that estimate.", "",
             table_row(["corner", "samples", "mean (mV)", "sigma (mV)", "error of sigma (mV)",
                        *[heading for method in SIZING_SIGMA_MV for heading in (f"sizing, {method} (mV)", "ratio")],
                        "largest magnitude (mV)"]),
             table_row(["---"] * (6 + 2 * len(SIZING_SIGMA_MV)))]
    for name, corner in figures.items():
        lines.append(table_row([name, str(corner["count"]), f"{corner['mean_mv']:.2f}", f"{corner['sigma_mv']:.2f}",
                                f"{corner['sigma_error_mv']:.2f}",
                                *[cell for method in SIZING_SIGMA_MV for cell in estimate_cells(corner[method])],
                                f"{corner['largest_mv']:.2f}"]))

    lines += ["", "## Coverage", "",
              f"The need is the plan's coverage target, {COVERAGE_SIGMAS:g} times the measured sigma plus the "
              "magnitude of the mean, and the margin is the corner's least range less the need. A sample whose "
              "cover is below zero is not covered.", "",
              table_row(["corner", "least range (mV)", "need (mV)", "margin (mV)", "worst cover (mV)",
                         "worst sample", "samples not covered"]),
              table_row(["---"] * 7)]
    for name, corner in figures.items():
        lines.append(table_row([name, f"{corner['least_range_mv']:.2f}", f"{corner['need_mv']:.2f}",
                                f"{corner['margin_mv']:.2f}", f"{corner['worst_cover_mv']:.2f}",
                                str(corner["worst_sample"]), str(corner["not_covered"])]))

    lines += ["", "## Conclusions", "", " ".join(conclusions(figures)), "",
              "## Histograms", "",
              "doc/mc_histograms.svg draws each corner's offsets in 1 mV bins on one axis, with a dashed line at "
              "plus and minus that corner's least range.", ""]
    return "\n".join(lines)


def histogram(values, low, high):
    """Counts of values in 1 mV bins from low to high, each bin holding its lower edge."""
    counts = [0] * (high - low)
    for value in values:
        counts[math.floor(value) - low] += 1
    return counts


def draw(table, width=640, panel_height=110):
    """An SVG drawing of each corner's offsets in 1 mV bins on one axis, a panel a corner, with dashed lines at plus
    and minus the corner's least range. Each bar names its corner and its bin's lower edge."""
    figures = summarise(table)
    offsets = {name: [run["vos_mv"] for run in entry["runs"]] for name, entry in table["corners"].items()}
    reach = max(corner["least_range_mv"] for corner in figures.values())
    everything = [offset for values in offsets.values() for offset in values]
    low = math.floor(min(min(everything), -reach))
    high = math.floor(max(max(everything), reach)) + 1
    counts = {name: histogram(values, low, high) for name, values in offsets.items()}
    top = 10 * math.ceil(max(max(bins) for bins in counts.values()) / 10)
    step = 5 if high - low <= 60 else 10

    margin_left, margin_right, margin_top, margin_bottom, gap = 60, 20, 24, 50, 44
    plot_width = width - margin_left - margin_right
    height = margin_top + len(counts) * (panel_height + gap) - gap + margin_bottom

    def x(offset_mv):
        return margin_left + plot_width * (offset_mv - low) / (high - low)

    def y(count, panel_top):
        return panel_top + panel_height * (1 - count / top)

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             f'font-family="sans-serif" font-size="12">']
    for number, (name, bins) in enumerate(counts.items()):
        panel_top = margin_top + number * (panel_height + gap)
        bottom = panel_top + panel_height
        parts.append(f'<rect x="{margin_left}" y="{panel_top}" width="{plot_width}" height="{panel_height}" '
                     f'fill="none" stroke="black"/>')

        # ticks
        for tick in range(step * math.ceil(low / step), high + 1, step):
            parts.append(f'<line x1="{x(tick):.1f}" y1="{bottom}" x2="{x(tick):.1f}" y2="{bottom + 4}" '
                         f'stroke="black"/>')
            parts.append(f'<text x="{x(tick):.1f}" y="{bottom + 16}" text-anchor="middle">{tick}</text>')
        for count in (0, top // 2, top):
            parts.append(f'<line x1="{margin_left - 4}" y1="{y(count, panel_top):.1f}" x2="{margin_left}" '
                         f'y2="{y(count, panel_top):.1f}" stroke="black"/>')
            parts.append(f'<text x="{margin_left - 6}" y="{y(count, panel_top) + 4:.1f}" '
                         f'text-anchor="end">{count}</text>')

        # bars
        for index, count in enumerate(bins):
            left = low + index
            parts.append(f'<rect data-corner="{name}" data-bin="{left}" x="{x(left) + 0.5:.2f}" '
                         f'y="{y(count, panel_top):.2f}" width="{x(left + 1) - x(left) - 1:.2f}" '
                         f'height="{panel_height * count / top:.2f}" fill="#1f77b4"/>')

        # least range
        reach_mv = figures[name]["least_range_mv"]
        for edge in (-reach_mv, reach_mv):
            parts.append(f'<line data-corner="{name}" data-range="{edge:g}" x1="{x(edge):.2f}" y1="{panel_top}" '
                         f'x2="{x(edge):.2f}" y2="{bottom}" stroke="#d62728" stroke-dasharray="4 3"/>')
        parts.append(f'<text x="{margin_left}" y="{panel_top - 6}" font-weight="bold">{name}</text>')
        parts.append(f'<text x="{margin_left + plot_width}" y="{panel_top - 6}" text-anchor="end">'
                     f'least range {reach_mv:.2f} mV either side</text>')

    middle = margin_top + (height - margin_top - margin_bottom) / 2
    parts.append(f'<text x="{margin_left + plot_width / 2:.1f}" y="{height - 12}" text-anchor="middle">'
                 f'untrimmed offset (mV), 1 mV bins</text>')
    parts.append(f'<text x="16" y="{middle:.1f}" text-anchor="middle" transform="rotate(-90 16 {middle:.1f})">'
                 f'samples in each bin</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def main(arguments=None):
    parser = Parser(prog="python3 -m katrim.mc",
                    description="Monte Carlo report of make mc: offset, trim range and cover of the calib bench.")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--collect", metavar="FOLDER", help="the calib bench's run folders, CORNER_sample_K")
    mode.add_argument("--report", action="store_true", help="rewrite the report and drawing from the figures file")
    parser.add_argument("--seconds", type=float, help="wall time of the signoff sim run")
    parser.add_argument("--samples", type=int, help="mismatch samples a corner")
    parser.add_argument("--jobs", type=int, help="jobs of the signoff sim run")
    parser.add_argument("--doc", default=str(DOC), help="folder of the figures file, the report and the drawing")
    try:
        options = parser.parse_args(arguments)
        doc = Path(options.doc)
        given = [options.seconds, options.samples, options.jobs]
        if options.collect:
            if None in given:
                raise MonteCarloError("--collect needs --seconds, --samples and --jobs")
            check_arguments(*given)
            text = encode(collect(options.collect, options.samples), *given)
            table = decode(text)
        else:
            if given != [None, None, None]:
                raise MonteCarloError("--report takes the wall time, samples and jobs from the figures file")
            table = load(doc / RUNS)
        written = {REPORT: report(table), DRAWING: draw(table)}
        if options.collect:
            written = {RUNS: text, **written}
        for name, content in written.items():
            try:
                (doc / name).write_text(content)
            except OSError as error:
                raise MonteCarloError(f"cannot write {doc / name}: {error}") from None
    except MonteCarloError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {', '.join(str(doc / name) for name in written)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
