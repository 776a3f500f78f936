import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from katrim import spice

HARNESS = spice.ROOT / "benches" / "trials.spice"
RESET_TIME = 1e-9
EVALUATION_LIMIT = 6e-9
NUDGE = 1e-6
FULL_SCALE = 0.2
WARM_UP = 4
FULL_CODE = 63
BITS = 6
EXPANSIONS = 12
CONFIRM = 1e-3
CONFIRM_REPEATS = 3

PROMPT = re.compile(r"^ngspice \d+ -> ")
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation interrupted due to error|"
                     r"no such vector|unknown subckt|could not find|incomplete or empty netlist", re.IGNORECASE)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class TrialError(RuntimeError):
    """ngspice failed, a trial did not resolve, or a search found no trip point within its count."""


class Session:
    """One ngspice run in pipe mode, fed one command block at a time through its standard input.

    Every block ends with an echo of a fresh marker, and the reply is read up to that marker, so each call returns
    only what its own commands printed."""

    def __init__(self, deck, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spice.START_UP)
        self.transcript = open(self.folder / "ngspice.txt", "w")
        self.count = 0
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", str(deck)], cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT, text=True, bufsize=1, env={**os.environ, "OMP_NUM_THREADS": "1"})
        except FileNotFoundError as error:
            raise TrialError("ngspice is not on PATH") from error
        self.send("set numdgt=15")

    def send(self, *commands):
        self.count += 1
        marker = f"katrim_block_{self.count}"
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in commands) + f"echo {marker}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            raise TrialError(f"ngspice stopped reading its input: {error}") from error

        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise TrialError(f"ngspice ended before block {self.count} was done: {''.join(lines[-10:])}")
            self.transcript.write(line)
            text = PROMPT.sub("", line.rstrip("\n"))
            if text.strip() == marker:
                break
            if line.startswith("ngspice ") and PROMPT.match(line):
                continue
            if FAILURE.search(text):
                self.transcript.flush()
                raise TrialError(f"ngspice reported: {text.strip()}")
            lines.append(text)
        return lines

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except (BrokenPipeError, OSError):
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.transcript.close()


def compose(harness, header, netlist, title):
    """The harness deck with the corner's header and the comparator's netlist in place of its title line."""
    lines = Path(harness).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise TrialError(f"{harness} has no title line")
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def code_levels(code, supply):
    """Levels of trim[5:0] and trim_sign for a signed code. A positive code raises the trip point."""
    if not isinstance(code, int) or abs(code) > FULL_CODE:
        raise TrialError(f"code {code!r} is outside -{FULL_CODE} to +{FULL_CODE}")
    magnitude = abs(code)
    bits = {bit: supply * ((magnitude >> bit) & 1) for bit in range(BITS)}
    return bits, supply if code > 0 else 0.0


@dataclass
class Decision:
    sense: int
    apart: float
    took: float


class Harness:
    """The comparator in the trial harness, run one clock cycle at a time in one transient.

    The clock never stops, so no trial is the first decision after the clock starts, and the comparator keeps its
    mismatch sample over the whole run."""

    def __init__(self, session, supply):
        self.session = session
        self.supply = supply
        self.code = 0
        self.cycles = 0
        self.trials = []
        self.session.send("stop when time > 1e-9", "tran 10p 1 0 10p")

    def set_code(self, code):
        bits, sign = code_levels(code, self.supply)
        commands = [f"alter vtrim{bit} dc = {level:.6g}" for bit, level in bits.items()]
        self.session.send(*commands, f"alter vsign dc = {sign:.6g}")
        self.code = code

    def cycle(self, difference):
        """One reset phase at the input difference and one evaluation, read once the latch outputs are half the
        supply apart or the evaluation limit has passed. ngspice takes both stop times from its own time vector,
        so the whole cycle is one block of commands."""
        lines = self.session.send(
            "let until = time[length(time)-1] + %.6g" % RESET_TIME,
            f"alter vdifference dc = {difference:.15g}",
            "delete all",
            "stop when time > $&until",
            "resume",
            f"alter vclockset dc = {self.supply:.6g}",
            "let edge = time[length(time)-1]",
            "let until = edge + %.6g" % EVALUATION_LIMIT,
            "delete all",
            f"stop when apart > {self.supply / 2:.6g}",
            "stop when time > $&until",
            "resume",
            "let last = length(time) - 1",
            "let latch = v(xdut.xp)[last] - v(xdut.xn)[last]",
            "let took = time[last] - edge",
            "alter vclockset dc = 0",
            "print latch took")
        read = {}
        for line in lines:
            match = VALUE.match(line)
            if match and match.group(1) in ("latch", "took"):
                try:
                    read[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise TrialError(f"ngspice printed {line.strip()!r}, not a number") from None
        if set(read) != {"latch", "took"}:
            raise TrialError(f"a cycle printed no latch difference or time: {lines[-5:]}")
        self.cycles += 1
        return Decision(1 if read["latch"] > 0 else -1, abs(read["latch"]), read["took"])

    def decide(self, difference, code=None):
        """The decision at one input and code. A trial that does not resolve runs again 1 uV higher, and one that
        still does not resolve stops the bench, since its sign would be a guess (DR18)."""
        if code is not None and code != self.code:
            self.set_code(code)
        decision = self.cycle(difference)
        if decision.apart <= self.supply / 2:
            difference += NUDGE
            decision = self.cycle(difference)
        if decision.apart <= self.supply / 2:
            raise TrialError(f"trial at {difference:.9g} V, code {self.code}, did not resolve: latch outputs "
                             f"{decision.apart:.4g} V apart after {decision.took:.3g} s")
        self.trials.append((self.code, difference, decision.sense, decision.took))
        return decision.sense

    def warm_up(self):
        for index in range(WARM_UP):
            self.cycle(FULL_SCALE if index % 2 == 0 else -FULL_SCALE)


def bracket(decide, low, high, expansions=EXPANSIONS):
    """Ends that decide low and high, moved outward by doubling steps where they do not."""
    if not high > low:
        raise TrialError(f"search window {low:.6g} to {high:.6g} is empty")
    width = high - low
    for _ in range(expansions + 1):
        if decide(low) < 0:
            break
        low, width = low - width, 2 * width
    else:
        raise TrialError(f"decides high down to {low:.6g} V: no trip point within the search's count")
    width = high - low
    for _ in range(expansions + 1):
        if decide(high) > 0:
            break
        high, width = high + width, 2 * width
    else:
        raise TrialError(f"decides low up to {high:.6g} V: no trip point within the search's count")
    return low, high


def trip_point(decide, low, high, resolution, presume=False, expansions=EXPANSIONS):
    """The input at which the decision turns from low to high, within resolution.

    With presume the window's ends are taken to decide low and high untried, as in a chain of codes whose trip
    points move by about a step. A result that ends on an untried end is then checked by bracketing, so a step of
    the wrong sign is still measured."""
    if resolution <= 0:
        raise TrialError("the search's resolution must be positive")
    if not presume:
        low, high = bracket(decide, low, high, expansions)
    while True:
        lower, upper = low, high
        while upper - lower > resolution:
            middle = (lower + upper) / 2
            if decide(middle) > 0:
                upper = middle
            else:
                lower = middle
        if presume and (lower == low or upper == high):
            presume = False
            low, high = bracket(decide, low, high, expansions)
            continue
        return (lower + upper) / 2


def confirm(decide, trip, distance=CONFIRM, repeats=CONFIRM_REPEATS):
    """Fail unless the decision is low a distance below the trip point and high the same distance above it.

    A check that decides the wrong way is tried again, and the majority of its trials counts. Under the half-width
    input fault one check at ff_hot decided high 1 mV below a trip point that trials 0.5 and 2 mV below had put low,
    and a band of the wrong sense still fails every trial."""
    for sense, level in ((-1, trip - distance), (1, trip + distance)):
        agree = [decide(level) == sense]
        if not agree[0]:
            agree += [decide(level) == sense for _ in range(repeats - 1)]
        if 2 * sum(agree) <= len(agree):
            word = "high" if sense < 0 else "low"
            place = "below" if sense < 0 else "above"
            raise TrialError(f"decides {word} {distance:.3g} V {place} the trip point {trip:.6g} V: the transfer is "
                             "not monotonic")


def environment():
    """The run folder, harness header, netlist and supply that signoff hands a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise TrialError(f"not run by signoff: {', '.join(missing)} not set")
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise TrialError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number") from None
    if not math.isfinite(supply) or supply <= 0:
        raise TrialError(f"SIGNOFF_VDD is {supply}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise TrialError(f"{name} names {os.environ[name]}, which does not exist")
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            supply, os.environ["SIGNOFF_CORNER"])


def open_harness(bench, folder, header, netlist, supply, harness=HARNESS):
    """A session on the composed deck, its harness started and warmed up."""
    deck = Path(folder) / f"{bench}.spice"
    Path(folder).mkdir(parents=True, exist_ok=True)
    deck.write_text(compose(harness, Path(header).resolve(), Path(netlist).resolve(),
                            f"{bench} bench of the comparator, harness {Path(harness).name}"))
    session = Session(deck.name, folder)
    try:
        comparator = Harness(session, supply)
        comparator.warm_up()
    except Exception:
        session.close()
        raise
    return session, comparator
