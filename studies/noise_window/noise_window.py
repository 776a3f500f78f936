import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from katrim import noise, spice  # noqa: E402

COUNT = 50
NOISE_LINE = re.compile(r"^vnoise_(p|n) (inp|inn) (clean_p|clean_n) dc 0 trnoise\(0 0 0 0\)$", re.MULTILINE)
STAGES = ("input", "stacked", "tail", "drain_reset", "inner_equalizer", "reset", "outer_equalizer")


class StudyError(RuntimeError):
    pass


def run_figures(folder):
    """Clock edges, trip edge and mid-integration levels that the bench printed at its corner."""
    text = (folder / "run.log").read_text()
    figures = noise.read_figures(text)
    needed = ("buffer_read", "trip_read", "dp_middle_mv", "dn_middle_mv", "integration_ps", "noise_step_ps")
    missing = [name for name in needed if figures.get(name) is None]
    if missing:
        raise StudyError(f"{folder} has no {', '.join(missing)}")
    return figures


def gated(deck, start_ns, width_ns):
    """The bench with each noise source switched into its input only inside a window of every period."""
    if len(NOISE_LINE.findall(deck)) != 2:
        raise StudyError("the bench's two noise sources are not where the study expects them")

    def replace(match):
        side, port, clean = match.groups()
        return (f"vnoise_{side} raw_{side} 0 dc 0 trnoise(0 0 0 0)\n"
                f"bgate_{side} {port} {clean} V = v(raw_{side})*v(window)")

    deck = NOISE_LINE.sub(replace, deck)
    deck = deck.replace(".csparam supply=", f"vwindow window 0 pulse(0 1 {start_ns:.4f}n 1p 1p {width_ns:.4f}n 2n)\n"
                                            ".csparam supply=", 1)
    deck = re.sub(r"^let (typical|corner)_count = \d+$", lambda match: f"let {match.group(1)}_count = {COUNT}",
                  deck, flags=re.MULTILINE)
    return deck


def windows(figures):
    """Windows in each 2 ns period as start and width in ns, from the edges of the bench's second trial cycle.
    The clock rises at 1 ns and falls at 2 ns of each period.

    Each window edge is moved to halfway between two noise samples. The period holds an odd number of noise
    steps, so the edge stays halfway in every period, and never meets a noise breakpoint, where ngspice stops
    with a time step too small."""
    step = figures["noise_step_ps"] * 1e-3
    buffered = figures["buffer_read"] * 1e9 - 2.0
    trip = figures["trip_read"] * 1e9 - 2.0
    middle = (buffered + trip) / 2
    edges = {
        "reset_phase": (0.0, 1.0),
        "clock_edge_to_buffered_edge": (1.0, buffered),
        "first_half": (buffered, middle),
        "second_half": (middle, trip),
        "latch_trip_to_falling_edge": (trip, 2.0),
    }

    def snap(time):
        return (math.floor(time / step) + 0.5) * step

    return {name: (snap(start), snap(end) - snap(start) - 1e-3) for name, (start, end) in edges.items()}


def contribution_deck(deck, figures, low_hz, high_hz):
    """The bench's netlist with a control block that only runs the static preamp's noise analysis and prints the
    input-referred noise of each device integrated over a band."""
    netlist = deck[:deck.index(".csparam supply=")]
    return netlist + f""".control
set num_threads=1
alter vhold_p dc = {figures['dp_middle_mv'] / 1e3:.6g}
alter vhold_n dc = {figures['dn_middle_mv'] / 1e3:.6g}
alter lhold_p = 1e9
alter lhold_n = 1e9
noise v(static_dp, static_dn) vstatic lin 50 {low_hz:.6g} {high_hz:.6g} 1
setplot noise2
print all
.endc
.end
"""


def shares(text):
    """Squared integrated input-referred noise by preamp device, as shares of the total."""
    totals = {}
    total = None
    for line in text.splitlines():
        match = re.match(r"^inoise_total(?:\.m\.xstatic\.xm(\w+?)\.msky130_fd_pr__[np]fet_01v8)?\s*=\s*(\S+)$",
                         line.strip())
        if not match:
            continue
        device, value = match.groups()
        if device is None:
            total = float(value) ** 2
            continue
        stage = next((name for name in STAGES if device == name or device.startswith(name + "_")), device)
        totals[stage] = totals.get(stage, 0.0) + float(value) ** 2
    if not total or not totals:
        raise StudyError("the noise analysis printed no device contributions")
    if abs(sum(totals.values()) / total - 1) > 0.01:
        raise StudyError("the devices' contributions do not add up to the total")
    return {stage: value / total for stage, value in sorted(totals.items(), key=lambda item: -item[1])}


def run_deck(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.START_UP)
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"ngspice failed in {folder}")
    return result.stdout


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Where in the cycle the comparator's input noise acts, and which "
                                                 "preamp devices make up the static density.")
    parser.add_argument("runs", type=Path, help="the noise bench's signoff folder, build/noise/signoff/spec/noise")
    parser.add_argument("--corner", default="tt", help="corner of the window runs")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "studies" / "noise_window")
    parser.add_argument("--jobs", type=int, default=4)
    options = parser.parse_args(arguments)

    jobs = []
    for corner_folder in sorted(path for path in options.runs.iterdir() if (path / "run.log").is_file()):
        figures = run_figures(corner_folder)
        deck = (corner_folder / "run.sp").read_text()
        band = 1e12 / figures["integration_ps"]
        target = options.out / f"shares_{corner_folder.name}"
        if target.exists():
            shutil.rmtree(target)
        jobs.append(("shares", corner_folder, target, contribution_deck(deck, figures, band / 5, band)))
        if corner_folder.name == options.corner:
            for name, (start, width) in windows(figures).items():
                jobs.append(("window", corner_folder, options.out / f"{name}_{corner_folder.name}",
                             gated(deck, start, width)))

    def work(job):
        kind, source, target, text = job
        target.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / "cells.spice", target / "cells.spice")
        output = run_deck(target, text)
        if kind == "shares":
            return kind, target.name, shares(output)
        try:
            return kind, target.name, noise.evaluate(output)
        except noise.NoiseError as error:
            figures = noise.read_figures(output)
            counts = [(figures.get(f"high_{index}"), figures.get(f"low_{index}")) for index in range(1, 7)]
            return kind, target.name, {"no fit": str(error), "counts": counts}

    with ThreadPoolExecutor(options.jobs) as pool:
        for kind, name, found in pool.map(work, jobs):
            if kind == "shares":
                print(name, ", ".join(f"{stage} {100 * share:.1f} %" for stage, share in found.items()))
            else:
                print(name, found)


if __name__ == "__main__":
    main()
