import argparse
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from katrim import spice

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "doc" / "tau_runs.json"
DRAWING = ROOT / "doc" / "tau_curves.svg"
HALF_PERIOD_PS = 1000.0
FULL_SCALE_UV = 200e3
STRAIGHT_TOLERANCE = 0.15
LEAST_FIT_POINTS = 3
IMBALANCE_LIMIT_MV = 50.0
SENSES = ("positive", "negative")
SMALL_SIGNAL = ("latch_level_mv", "latch_imbalance_mv", "latch_gm_us", "latch_c_ff", "latch_cg_ps",
                "stacked_level_mv", "stacked_drain_mv", "stacked_gm_us", "stacked_c_ff", "stacked_cg_ps")
TRIPS = ("trip_positive_uv", "trip_negative_uv", "trip_width_uv")
POINT_FIELDS = ("overdrive_uv", "edge_ps", "outp_ps", "outn_ps")


class TauError(RuntimeError):
    """The tau bench's run cannot give a figure: a missing or garbled point, a missing crossing or a bad fit."""


@dataclass(frozen=True)
class Line:
    """Decision time t = intercept - tau ln(V), with V in uV, fitted over the points from low_uv to high_uv."""
    tau_ps: float
    intercept_ps: float
    low_uv: float
    high_uv: float
    count: int

    def time_ps(self, overdrive_uv):
        return self.intercept_ps - self.tau_ps * math.log(overdrive_uv)


def read_run(text):
    """The small-signal figures, the trip points and the sweep's points of one run's log."""
    try:
        head = spice.parse(text, ("points",) + SMALL_SIGNAL + TRIPS)
        count = head["points"]
        if count != int(count) or count < 1:
            raise TauError(f"the run printed {count} points")
        names = [f"{sense}_{field}_{index}" for sense in SENSES for index in range(int(count)) for field in POINT_FIELDS]
        figures = spice.parse(text, ("points",) + SMALL_SIGNAL + TRIPS + tuple(names))
    except spice.SpiceError as error:
        raise TauError(str(error)) from None
    return figures


def decision_times(figures, sense):
    """(overdrive in uV, decision time in ps) of one sense, each time from the clock edge to the later output."""
    points = []
    for index in range(int(figures["points"])):
        overdrive, edge, outp, outn = (figures[f"{sense}_{field}_{index}"] for field in POINT_FIELDS)
        if overdrive <= 0:
            raise TauError(f"{sense} point {index} has an overdrive of {overdrive} uV")
        if outp <= edge or outn <= edge:
            raise TauError(f"{sense} point {index}: an output's last crossing, {outp:g} or {outn:g} ps, is not after "
                           f"the clock edge at {edge:g} ps")
        points.append((overdrive, max(outp, outn) - edge))
    overdrives = [overdrive for overdrive, _ in points]
    if any(later <= earlier for earlier, later in zip(overdrives, overdrives[1:])):
        raise TauError(f"the {sense} overdrives do not rise from point to point")
    return points


def line_through(points):
    """Least-squares line of decision time against ln(overdrive)."""
    logs = [math.log(overdrive) for overdrive, _ in points]
    times = [time for _, time in points]
    mean_log = sum(logs) / len(logs)
    mean_time = sum(times) / len(times)
    spread = sum((log - mean_log) ** 2 for log in logs)
    if spread <= 0:
        raise TauError("the fit needs points at different overdrives")
    slope = sum((log - mean_log) * (time - mean_time) for log, time in zip(logs, times)) / spread
    return Line(-slope, mean_time - slope * mean_log, points[0][0], points[-1][0], len(points))


def local_slope(first, second):
    return -(second[1] - first[1]) / (math.log(second[0]) - math.log(first[0]))


def straight_fit(points, tolerance=STRAIGHT_TOLERANCE):
    """The line over the smallest overdrives, where regeneration sets the decision time.

    The fit starts on the three smallest overdrives and takes in the next point while the slope to it stays within
    tolerance of the fitted tau, so the curved part at large overdrive, where the preamp's own delay takes over,
    is left out."""
    points = sorted(points)
    if len(points) < LEAST_FIT_POINTS:
        raise TauError(f"the fit needs {LEAST_FIT_POINTS} points, the sweep has {len(points)}")
    used = LEAST_FIT_POINTS
    line = line_through(points[:used])
    if line.tau_ps <= 0:
        raise TauError(f"the decision time does not fall with overdrive at the smallest overdrives, "
                       f"slope {-line.tau_ps:g} ps")
    while used < len(points):
        slope = local_slope(points[used - 1], points[used])
        if abs(slope - line.tau_ps) > tolerance * line.tau_ps:
            break
        used += 1
        line = line_through(points[:used])
    return line


def handover_uv(points, latch_ps, stacked_ps):
    """Overdrive of the first segment of the sweep whose slope lies nearer the stacked pair's C/gm than the
    latch's, on a log scale, or the largest overdrive when the latch's is nearer all through."""
    if latch_ps <= 0 or stacked_ps <= 0:
        raise TauError(f"C/gm must be positive, got {latch_ps} ps and {stacked_ps} ps")
    border = math.sqrt(latch_ps * stacked_ps)
    points = sorted(points)
    for first, second in zip(points, points[1:]):
        if local_slope(first, second) < border:
            return math.sqrt(first[0] * second[0])
    return points[-1][0]


def metastable_uv(points, line, half_period_ps=HALF_PERIOD_PS):
    """The overdrive at which the decision time reaches half a period. Where the sweep reaches it, the crossing is
    interpolated in ln(overdrive) between the two points about it, and below the sweep the fitted line is taken."""
    points = sorted(points)
    if points[-1][1] > half_period_ps:
        raise TauError(f"the decision time at the largest overdrive, {points[-1][1]:g} ps, is above half a period")
    slow = [index for index, (_, time) in enumerate(points) if time > half_period_ps]
    if not slow:
        return math.exp((line.intercept_ps - half_period_ps) / line.tau_ps)
    first, second = points[slow[-1]], points[slow[-1] + 1]
    share = (first[1] - half_period_ps) / (first[1] - second[1])
    return math.exp(math.log(first[0]) + share * (math.log(second[0]) - math.log(first[0])))


def error_probability(positive_uv, negative_uv, full_scale_uv=FULL_SCALE_UV):
    """Probability that an input uniform over plus and minus full scale falls where no decision is reached by half
    a period, between the two senses' metastable overdrives."""
    if positive_uv < 0 or negative_uv < 0 or full_scale_uv <= 0:
        raise TauError(f"p_err needs overdrives of zero or more, got {positive_uv} and {negative_uv} uV")
    return (positive_uv + negative_uv) / (2 * full_scale_uv)


def evaluate(text):
    """Figures of the tau bench from one run's log."""
    figures = read_run(text)
    for pair in ("latch", "stacked"):
        if figures[f"{pair}_gm_us"] <= 0 or figures[f"{pair}_c_ff"] <= 0:
            raise TauError(f"the held {pair} does not regenerate: gm {figures[f'{pair}_gm_us']:g} uS, "
                           f"C {figures[f'{pair}_c_ff']:g} fF")
    if abs(figures["latch_imbalance_mv"]) > IMBALANCE_LIMIT_MV:
        raise TauError(f"the held latch settled {figures['latch_imbalance_mv']:g} mV apart, a resolved state and "
                       f"not its metastable point")
    latch_ps, stacked_ps = figures["latch_cg_ps"], figures["stacked_cg_ps"]

    out = {"latch_cg_ps": latch_ps, "stacked_cg_ps": stacked_ps}
    senses = {}
    for sense in SENSES:
        points = decision_times(figures, sense)
        line = straight_fit(points)
        senses[sense] = (line, line.tau_ps / latch_ps)
        out[f"tau_{sense}_ps"] = line.tau_ps
        out[f"intercept_{sense}_ps"] = line.intercept_ps
        out[f"fit_low_{sense}_uv"] = line.low_uv
        out[f"fit_high_{sense}_uv"] = line.high_uv
        out[f"fit_points_{sense}"] = line.count
        out[f"handover_{sense}_uv"] = handover_uv(points, latch_ps, stacked_ps)
        out[f"metastable_{sense}_uv"] = metastable_uv(points, line)

    worse = max(SENSES, key=lambda sense: abs(math.log(senses[sense][1])))
    line, ratio = senses[worse]
    out["tau_ps"] = line.tau_ps
    out["ratio"] = ratio
    out["fit_low_uv"] = line.low_uv
    out["fit_high_uv"] = line.high_uv
    out["p_err"] = error_probability(out["metastable_positive_uv"], out["metastable_negative_uv"])
    return out


def post(folder):
    """The bench's post step: read the run's log and print the fitted figures."""
    try:
        text = (Path(folder) / "run.log").read_text()
    except OSError as error:
        raise TauError(f"cannot read the run's log: {error}") from None
    for name, value in evaluate(text).items():
        print(f"{name} = {value:.6g}")


def collect(folder):
    """Every corner's sweep and figures from a run folder of the tau bench."""
    corners = {}
    for run in sorted(Path(folder).iterdir()):
        log = run / "run.log"
        if not log.is_file():
            continue
        text = log.read_text()
        figures = read_run(text)
        corners[run.name] = {
            **{name: figures[name] for name in SMALL_SIGNAL + TRIPS},
            **{f"{sense}_points": decision_times(figures, sense) for sense in SENSES},
            **evaluate(text)}
    if not corners:
        raise TauError(f"{folder} holds no run of the tau bench")
    return corners


def plot(corners, width=640, height=400):
    """An SVG drawing of decision time against overdrive on a log scale, one curve a corner for the positive sense,
    with its fitted line dashed over the fit's range."""
    margin_left, margin_right, margin_top, margin_bottom = 70, 110, 20, 50
    plot_width = width - margin_left - margin_right
    plot_height = height - margin_top - margin_bottom
    low, high = math.log10(10.0), math.log10(1e4)
    slowest = max(time for corner in corners.values() for _, time in corner["positive_points"])
    top = 500 * math.ceil(slowest / 500)
    colours = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b"]

    def x(overdrive_uv):
        return margin_left + plot_width * (math.log10(overdrive_uv) - low) / (high - low)

    def y(time_ps):
        return margin_top + plot_height * (1 - time_ps / top)

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             f'font-family="sans-serif" font-size="12">',
             f'<rect x="{margin_left}" y="{margin_top}" width="{plot_width}" height="{plot_height}" '
             f'fill="none" stroke="black"/>']
    for overdrive, name in ((10, "10 uV"), (100, "100 uV"), (1e3, "1 mV"), (1e4, "10 mV")):
        parts.append(f'<line x1="{x(overdrive):.1f}" y1="{margin_top}" x2="{x(overdrive):.1f}" '
                     f'y2="{margin_top + plot_height}" stroke="#dddddd"/>')
        parts.append(f'<text x="{x(overdrive):.1f}" y="{margin_top + plot_height + 16}" '
                     f'text-anchor="middle">{name}</text>')
    for time in range(0, int(top) + 1, 500):
        parts.append(f'<text x="{margin_left - 6}" y="{y(time) + 4:.1f}" text-anchor="end">{time}</text>')
    parts.append(f'<text x="{margin_left + plot_width / 2:.1f}" y="{height - 10}" text-anchor="middle">'
                 f'overdrive beyond the trip point (log scale)</text>')
    parts.append(f'<text x="16" y="{margin_top + plot_height / 2:.1f}" text-anchor="middle" '
                 f'transform="rotate(-90 16 {margin_top + plot_height / 2:.1f})">decision time (ps)</text>')
    for number, (name, corner) in enumerate(corners.items()):
        colour = colours[number % len(colours)]
        points = " ".join(f"{x(overdrive):.1f},{y(time):.1f}" for overdrive, time in corner["positive_points"])
        parts.append(f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="1.5"/>')
        for overdrive, time in corner["positive_points"]:
            parts.append(f'<circle cx="{x(overdrive):.1f}" cy="{y(time):.1f}" r="2.5" fill="{colour}"/>')
        line = Line(corner["tau_positive_ps"], corner["intercept_positive_ps"], corner["fit_low_positive_uv"],
                    corner["fit_high_positive_uv"], corner["fit_points_positive"])
        parts.append(f'<line x1="{x(line.low_uv):.1f}" y1="{y(line.time_ps(line.low_uv)):.1f}" '
                     f'x2="{x(line.high_uv):.1f}" y2="{y(line.time_ps(line.high_uv)):.1f}" stroke="black" '
                     f'stroke-dasharray="4 3"/>')
        legend = margin_top + 16 + 18 * number
        parts.append(f'<line x1="{width - margin_right + 12}" y1="{legend - 4}" x2="{width - margin_right + 36}" '
                     f'y2="{legend - 4}" stroke="{colour}" stroke-width="1.5"/>')
        parts.append(f'<text x="{width - margin_right + 42}" y="{legend}">{name}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m katrim.tau",
                                     description="Fit of the tau bench's decision times against ln(overdrive).")
    parser.add_argument("--collect", metavar="FOLDER", help="write the figures and sweeps of every corner in FOLDER")
    parser.add_argument("--out", default=str(RESULTS), help="where --collect writes")
    parser.add_argument("--plot", metavar="SVG", help="draw the sweeps of the collected figures into SVG")
    options = parser.parse_args(arguments)
    try:
        if options.collect:
            table = {"generator": "python3 -m katrim.tau --collect (make tau-figures)",
                     "corners": collect(options.collect)}
            Path(options.out).write_text(json.dumps(table, indent=1) + "\n")
            print(f"wrote {options.out}")
        elif options.plot:
            try:
                corners = json.loads(Path(options.out).read_text())["corners"]
            except (OSError, ValueError, KeyError) as error:
                raise TauError(f"cannot read the collected figures in {options.out}: {error}") from None
            Path(options.plot).write_text(plot(corners))
            print(f"wrote {options.plot}")
        else:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise TauError("SIGNOFF_DIR is not set, so there is no run to read")
            post(folder)
    except TauError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
