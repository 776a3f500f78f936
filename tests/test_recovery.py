import math
import re
from pathlib import Path

import pytest

from katrim import recovery, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DECK = ROOT / "benches" / "recovery.spice"
PORTS = "vdd vss clk inp inn t5 t4 t3 t2 t1 t0 sign outp outn"
EDGE = 3e-9
SUPPLY = 1.8
SETTLE = 4e-9
LEAD = 20e-12
SENSES = (("negative", -1), ("positive", 1))


def decision_time(memory, at_millivolt=500e-12, tau=100e-12):
    """Decision time t(V) = t(1 mV) - tau ln((V - h) / 1 mV) after full scale of the other sign, with a memory h
    that the overdrive has to overcome, and None where the decision goes the wrong way."""
    def time(overdrive):
        if overdrive <= memory:
            return None
        return at_millivolt - tau * math.log((overdrive - memory) / 1e-3)
    return time


def trial_line(index, search, sense, before, overdrive, delay, verdict=None):
    """A trial as the deck prints it. The overdrive's own output crosses LEAD before the other one, and a
    decision that comes after the read 4 ns past the edge has not moved the outputs yet."""
    word = "positive" if sense > 0 else "negative"
    if delay is None or delay > SETTLE:
        outp = outn = "none"
        end = -sense * SUPPLY
    else:
        leading, trailing = f"{EDGE + delay - LEAD:.6G}", f"{EDGE + delay:.6G}"
        outp, outn = (leading, trailing) if sense > 0 else (trailing, leading)
        end = sense * SUPPLY
    if verdict is None:
        crossed = outp != "none"
        verdict = {"half": crossed and delay <= 1e-9, "memory": crossed, "timing": crossed}[search]
    held = math.copysign(SUPPLY, before)
    return (f"trial {search} {word} {index} before {before:.6G} overdrive {overdrive:.6G} edge {EDGE:.6G} "
            f"held {held:.6G} outp {outp} outn {outn} end {end:.6G} verdict {int(verdict)}")


def searched_log(times, steps=recovery.SEARCH_STEPS):
    """The trials that the deck's searches run against a synthetic decision time for each sense, as it prints
    them: the upper end, the lower end, the bisection in ln V, the memory bracket bisected to the same width,
    and the two timed trials."""
    lines = ["trip_uv = 0.0123", f"supply_v = {SUPPLY}"]
    count = 0
    for word, sense in SENSES:
        time = times[word]

        def run(search, overdrive, before=-sense * recovery.FULL_SCALE):
            nonlocal count
            count += 1
            delay = time(overdrive)
            lines.append(trial_line(count, search, sense, before, overdrive, delay))
            return delay is not None and delay <= 1e-9, delay is not None and delay <= SETTLE

        memory_low, memory_high = 0.0, math.inf

        def note(overdrive, right):
            nonlocal memory_low, memory_high
            if right:
                memory_high = min(memory_high, overdrive)
            else:
                memory_low = max(memory_low, overdrive)

        low, high = math.log(recovery.LOWER_END), math.log(recovery.UPPER_END)
        passed, right = run("half", recovery.UPPER_END)
        note(recovery.UPPER_END, right)
        if passed:
            passed, right = run("half", recovery.LOWER_END)
            note(recovery.LOWER_END, right)
            if not passed:
                for _ in range(steps):
                    overdrive = math.exp((low + high) / 2)
                    passed, right = run("half", overdrive)
                    note(overdrive, right)
                    low, high = (low, math.log(overdrive)) if passed else (math.log(overdrive), high)
        if 0 < memory_low < memory_high <= recovery.UPPER_END:
            low, high = math.log(memory_low), math.log(memory_high)
            for _ in range(math.ceil(math.log2(math.log(memory_high / memory_low) / recovery.WIDTH) - 1e-6)):
                overdrive = math.exp((low + high) / 2)
                _, right = run("memory", overdrive)
                low, high = (low, math.log(overdrive)) if right else (math.log(overdrive), high)
        run("timing", 1e-3)
        run("timing", 1e-3, -sense * 1e-3)
    lines.append(f"trials = {count}")
    return "\n".join(lines) + "\n"


def threshold(memory, at_millivolt, tau, limit):
    """The overdrive whose synthetic decision time is the limit."""
    return memory + 1e-3 * math.exp((at_millivolt - limit) / tau)


def within_resolution(found_uv, expected):
    """A figure of the search is the smallest passing trial, at most one bracket width above the threshold."""
    return expected * (1 - 1e-5) <= 1e-6 * found_uv <= expected * math.exp(recovery.WIDTH) * (1 + 1e-5)


@pytest.mark.parametrize("negative, positive", [(2e-6, 7e-6), (7e-6, 2e-6)])
def test_search_recovers_the_smallest_overdrive_and_the_worse_sense(negative, positive):
    times = {"negative": decision_time(negative), "positive": decision_time(positive)}
    found, notes = recovery.evaluate(searched_log(times))
    assert not notes
    for word, memory in (("negative", negative), ("positive", positive)):
        # 500 ps at 1 mV and 100 ps per e-fold reach 1 ns 6.74 uV above the memory
        assert within_resolution(found[f"vod_{word}_uv"], threshold(memory, 500e-12, 100e-12, 1e-9))
        assert within_resolution(found[f"memory_{word}_uv"], threshold(memory, 500e-12, 100e-12, SETTLE))
    assert found["vod_uv"] == max(found["vod_positive_uv"], found["vod_negative_uv"])
    assert found["vod_uv"] == pytest.approx(7 + 6.74, abs=0.02)
    assert found["memory_uv"] == max(found["memory_positive_uv"], found["memory_negative_uv"])
    assert found["memory_uv"] == pytest.approx(7.0, rel=1e-3)


def test_search_set_by_speed_keeps_the_memory_apart():
    # ss_cold-like: 865 ps at 1 mV and 188 ps per e-fold reach 1 ns at 0.488 mV, while the memory is 0.8 uV
    time = decision_time(0.8e-6, 865e-12, 188e-12)
    found, _ = recovery.evaluate(searched_log({"negative": time, "positive": time}))
    assert within_resolution(found["vod_uv"], threshold(0.8e-6, 865e-12, 188e-12, 1e-9))
    assert found["vod_uv"] == pytest.approx(488.2, abs=0.5)
    assert within_resolution(found["memory_uv"], threshold(0.8e-6, 865e-12, 188e-12, SETTLE))
    assert found["memory_uv"] == pytest.approx(0.8, rel=1e-3)


def test_lower_end_that_passes_is_given_with_a_note(capsys, tmp_path):
    time = decision_time(0.0, 300e-12, 20e-12)
    (tmp_path / "run.log").write_text(searched_log({"negative": time, "positive": decision_time(3e-6)}))
    recovery.post(tmp_path)
    printed = capsys.readouterr().out
    figures = spice.parse(printed, ["vod_negative_uv", "memory_negative_uv", "vod_positive_uv"],
                          optional=list(recovery.FIGURES))
    assert figures["vod_negative_uv"] == 0.05 and figures["memory_negative_uv"] == 0.05
    assert figures["vod_positive_uv"] > 9
    assert "note: vod_negative_uv passed at the search's lower end, so it is at or below 0.05 uV" in printed
    assert "note: vod_positive_uv" not in printed


@pytest.mark.parametrize("negative, positive", [(520e-12, 480e-12), (480e-12, 520e-12)])
def test_decision_times_are_the_later_output_and_the_worse_sense(negative, positive):
    times = {"negative": decision_time(0.0, negative, 50e-12), "positive": decision_time(0.0, positive, 50e-12)}
    found, _ = recovery.evaluate(searched_log(times))
    for word, value in (("negative", negative), ("positive", positive)):
        assert found[f"t_full_{word}_ps"] == pytest.approx(1e12 * value, abs=0.02)
        assert found[f"t_small_{word}_ps"] == pytest.approx(1e12 * value, abs=0.02)
    assert found["t_full_ps"] == pytest.approx(520, abs=0.02)
    assert found["t_small_ps"] == pytest.approx(520, abs=0.02)


def good_log():
    return searched_log({"negative": decision_time(2e-6), "positive": decision_time(7e-6)})


def replace_trial(text, pick, change):
    """The log with the first trial line that pick accepts rewritten by change."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line.startswith("trial ") and pick(line.split()):
            lines[number] = " ".join(change(line.split()))
            return "\n".join(lines) + "\n"
    raise AssertionError("no trial line to change")


def overdrive(fields):
    return float(fields[fields.index("overdrive") + 1])


def passing_half(fields):
    return fields[1] == "half" and fields[-1] == "1" and overdrive(fields) < 1e-3


def with_field(name, value):
    def change(fields):
        fields = list(fields)
        fields[fields.index(name) + 1] = value
        return fields
    return change


def test_a_missing_crossing_judged_passed_fails():
    with pytest.raises(recovery.RecoveryError, match="no crossing of outn, but the deck judged it passed"):
        recovery.evaluate(replace_trial(good_log(), passing_half, with_field("outn", "none")))


@pytest.mark.parametrize("change", [
    with_field("verdict", "2"),
    with_field("overdrive", "7.1uV"),
    with_field("outp", "nan"),
    with_field("end", ""),
    lambda fields: fields[:-2],
    lambda fields: ["trial", "tail"] + fields[2:],
])
def test_a_garbled_trial_line_fails(change):
    with pytest.raises(recovery.RecoveryError, match="garbled|not finite"):
        recovery.evaluate(replace_trial(good_log(), passing_half, change))


def test_a_missing_trial_line_fails():
    lines = good_log().splitlines()
    dropped = next(number for number, line in enumerate(lines) if line.startswith("trial half positive"))
    with pytest.raises(recovery.RecoveryError, match="trial lines"):
        recovery.evaluate("\n".join(lines[:dropped] + lines[dropped + 1:]) + "\n")


@pytest.mark.parametrize("name", ["trials", "supply_v", "trip_uv"])
def test_a_missing_figure_fails(name):
    text = re.sub(rf"^{name} = .*$", "", good_log(), flags=re.M)
    with pytest.raises(recovery.RecoveryError, match=f"did not print {name}"):
        recovery.evaluate(text)


def test_a_run_cut_short_fails():
    lines = good_log().splitlines()
    with pytest.raises(recovery.RecoveryError):
        recovery.evaluate("\n".join(lines[:12]) + "\n")


def test_an_error_in_the_log_fails():
    with pytest.raises(recovery.RecoveryError, match="ngspice reported"):
        recovery.evaluate(good_log() + "error: trial at 1e-05 V did not resolve, latch outputs 0.1 V apart\n")


def test_a_trial_set_that_is_not_monotonic_fails():
    # The two largest failing overdrives of the negative search, the lower of them turned into a pass.
    text = good_log()
    failing = sorted(overdrive(line.split()) for line in text.splitlines()
                     if line.startswith("trial half negative") and line.endswith("verdict 0"))
    lower = failing[-2]
    passed = trial_line(0, "half", -1, 0.2, lower, 600e-12).split()
    text = replace_trial(text, lambda fields: fields[2] == "negative" and overdrive(fields) == lower,
                         lambda fields: fields[:4] + passed[4:])
    with pytest.raises(recovery.RecoveryError, match="not monotonic"):
        recovery.evaluate(text)


def test_a_failing_upper_end_fails():
    # 1300 ps at 1 mV and 100 ps per e-fold leave 1070 ps at 10 mV
    text = searched_log({"negative": decision_time(0.0, 1300e-12), "positive": decision_time(0.0)})
    assert "trial half negative 2 " not in text
    with pytest.raises(recovery.RecoveryError, match="fails at its upper end"):
        recovery.evaluate(text)


def test_a_search_that_stops_short_fails():
    with pytest.raises(recovery.RecoveryError, match="without a failing trial within its resolution"):
        recovery.evaluate(searched_log({"negative": decision_time(2e-6), "positive": decision_time(7e-6)}, steps=10))


def trial(delay, end=-SUPPLY, search="half"):
    fields = trial_line(1, search, -1, 0.2, 1e-5, delay, verdict=1).split()
    line = " ".join(fields[:-4] + ["end", f"{end:.6G}", "verdict", "1"])
    return recovery.read_trials(line)[0]


@pytest.mark.parametrize("delay, passes", [(999.9e-12, True), (1000.1e-12, False)])
def test_half_period_boundary(delay, passes):
    assert trial(delay).judge("half", SUPPLY / 2) is passes
    assert trial(delay).judge("memory", SUPPLY / 2) is True


@pytest.mark.parametrize("delay, fails", [(999.9e-12, False), (1000.1e-12, True)])
def test_a_smallest_pass_just_past_half_a_period_fails_the_run(delay, fails):
    text = good_log()
    passing = [overdrive(line.split()) for line in text.splitlines()
               if line.startswith("trial half negative") and line.endswith("verdict 1")]
    least = min(passing)

    def change(fields):
        fields = list(fields)
        fields[fields.index("outp") + 1] = f"{EDGE + delay:.7G}"
        return fields

    text = replace_trial(text, lambda fields: fields[2] == "negative" and overdrive(fields) == least, change)
    if fails:
        with pytest.raises(recovery.RecoveryError, match="fails the half criterion, but the deck judged it passed"):
            recovery.evaluate(text)
    else:
        assert recovery.evaluate(text)[0]["vod_negative_uv"] == pytest.approx(1e6 * least)


def test_a_delay_within_the_printing_of_the_bound_keeps_the_deck_verdict():
    assert trial(1e-9 + 1e-15).judge("half", SUPPLY / 2) is None
    assert trial(1e-9 + 1e-15).verdict("half", SUPPLY / 2) is True


def test_outputs_that_end_close_together_fail_the_memory_criterion():
    assert trial(3.9e-9, end=-0.85).judge("memory", SUPPLY / 2) is False
    assert trial(3.9e-9, end=-0.95).judge("memory", SUPPLY / 2) is True


def test_a_first_cycle_that_did_not_hold_the_outputs_apart_fails():
    text = replace_trial(good_log(), passing_half, with_field("held", "0.85"))
    with pytest.raises(recovery.RecoveryError, match="not held apart"):
        recovery.evaluate(text)


def test_a_verdict_the_deck_got_wrong_fails():
    text = replace_trial(good_log(), passing_half, with_field("verdict", "0"))
    with pytest.raises(recovery.RecoveryError, match="but the deck judged it failed"):
        recovery.evaluate(text)


def test_post_fails_without_its_folder(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert recovery.main() == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert recovery.main() == 1


def deck_setting(name):
    match = re.search(rf"^let {name} = (\S+)$", DECK.read_text(), re.M)
    assert match, f"the deck sets no {name}"
    return float(match.group(1))


def test_deck_and_post_step_share_their_settings():
    assert deck_setting("lower_end") == recovery.LOWER_END
    assert deck_setting("upper_end") == recovery.UPPER_END
    assert deck_setting("search_steps") == recovery.SEARCH_STEPS
    assert deck_setting("limit") == recovery.HALF_PERIOD
    assert deck_setting("full_scale") == recovery.FULL_SCALE
    assert deck_setting("millivolt") == recovery.MILLIVOLT
    assert deck_setting("settle") == SETTLE
    assert deck_setting("steps") == 20


def stand_in(memory=0.0, rise_p=4e3, rise_n=4e3, offset=0.0, output_delay=0.0, stuck_outn=False):
    """A behavioural stand-in for the comparator, the decision bench's test stand-in with a memory added.

    The latch outputs xp and xn follow the sign of the input less the offset while the clock is high and return
    to vss while it is low. The outputs hold the last decision through the reset, and each is driven, after
    output_delay, through its own resistor into the bench's 25 fF, so it crosses half the supply 0.693 R C after
    that. The held outputs add memory times their sign to the input, so an overdrive of the other sign must
    exceed it. A stuck outn stays at 95 % of the supply."""
    lines = [
        f".subckt comparator {PORTS}",
        f"bx x 0 v=v(inp)-v(inn)-{offset:g}+{memory:g}*(v(outp)-v(outn))/v(vdd)",
        "bon on 0 v=0.5*(1+tanh(100*(v(clk)-v(vdd)/2)))",
        "bxp xp 0 v=v(vdd)*v(on)*0.5*(1+tanh(1e9*v(x)))",
        "bxn xn 0 v=v(vdd)*v(on)*0.5*(1-tanh(1e9*v(x)))",
        "bheld 0 held i=1e-3*v(on)*(v(xp)-v(xn)-v(held))",
        "cheld held 0 1f",
        "rheld held 0 1e12",
        "bup drive_p 0 v=v(vdd)*0.5*(1+tanh(20*v(held)))",
        "bdown drive_n 0 v=v(vdd)*0.5*(1-tanh(20*v(held)))",
    ]
    for side, rise in (("p", rise_p), ("n", rise_n)):
        if side == "n" and stuck_outn:
            lines.append("bstuck outn 0 v=0.95*v(vdd)")
        elif output_delay:
            # a line matched at its far end and buffered, so that it delays the drive without reflections
            lines += [f"tdelay_{side} drive_{side} 0 line_{side} 0 z0=50 td={output_delay:g}",
                      f"rline_{side} line_{side} 0 50",
                      f"blate_{side} late_{side} 0 v=v(line_{side})",
                      f"r{side} late_{side} out{side} {rise:g}"]
        else:
            lines.append(f"r{side} drive_{side} out{side} {rise:g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def run_deck(dut, folder):
    """The bench on a stand-in in batch ngspice, and its log."""
    title, rest = DECK.read_text().split("\n", 1)
    deck = f"{title}\n.param vdd={SUPPLY:g}\n{dut}{rest}"
    try:
        spice.run(deck, folder, ["trials"])
    except spice.SpiceError:
        pass
    return (Path(folder) / "ngspice.txt").read_text()


def test_bench_on_a_stand_in_with_a_known_memory_and_delay(tmp_path):
    log = run_deck(stand_in(memory=20e-6, rise_p=4e3, rise_n=8e3, offset=-3.3e-3), tmp_path)
    found, notes = recovery.evaluate(log)
    trip = spice.parse(log, ["trip_uv"], optional=["supply_v", "trials"])["trip_uv"]
    assert trip == pytest.approx(-3300, abs=0.15)

    # The decision is instant, so both figures are the memory, 20 uV, within the trip point's 0.15 uV.
    assert not notes
    for name in ("vod_positive_uv", "vod_negative_uv", "memory_positive_uv", "memory_negative_uv"):
        assert found[name] == pytest.approx(20, abs=0.2), name

    # The later output is outn behind 8 kOhm in both senses, 0.693 x 8 kOhm x 25 fF = 138.6 ps after the edge.
    # The bench's 20 ps step puts the stand-in's abrupt switching up to 5 ps early, where a 5 ps step gives
    # 138.65 ps.
    for name in ("t_full_ps", "t_full_positive_ps", "t_full_negative_ps", "t_small_ps"):
        assert found[name] == pytest.approx(138.6, abs=5), name


def test_bench_on_a_stand_in_too_slow_for_half_a_period_fails(tmp_path):
    # outputs that follow the decision 1 ns late cross half the supply 1 ns + 69.3 ps after the edge
    log = run_deck(stand_in(output_delay=1e-9), tmp_path)
    assert "trial half negative 1 " in log and "trial half negative 2 " not in log
    with pytest.raises(recovery.RecoveryError, match="fails at its upper end"):
        recovery.evaluate(log)


def test_bench_on_a_stand_in_with_a_stuck_output_marks_it_and_fails(tmp_path):
    log = run_deck(stand_in(stuck_outn=True), tmp_path)
    assert re.search(r"^trial half negative 1 .* outn none end ", log, re.M)
    assert not re.search(r"error|failed", log, re.I)
    with pytest.raises(recovery.RecoveryError):
        recovery.evaluate(log)


def case_log(name):
    return (CASES / name).read_text()


def test_schematic_run_at_ss_cold_is_set_by_speed():
    found, notes = recovery.evaluate(case_log("recovery_ss_cold.txt"))
    assert not notes
    assert found["vod_uv"] == pytest.approx(482.12, abs=0.01)
    assert found["memory_negative_uv"] == pytest.approx(0.895522, abs=1e-6)
    assert found["memory_positive_uv"] == pytest.approx(0.859569, abs=1e-6)
    assert found["memory_uv"] == found["memory_negative_uv"]
    assert found["t_full_ps"] == pytest.approx(863.43, abs=0.01)


def test_schematic_run_at_ff_hot_notes_the_lower_end():
    found, notes = recovery.evaluate(case_log("recovery_ff_hot.txt"))
    assert found["vod_positive_uv"] == pytest.approx(0.05)
    assert found["vod_negative_uv"] == pytest.approx(1.48735, abs=1e-5)
    assert found["vod_uv"] == found["vod_negative_uv"]
    assert len(notes) == 2 and all("positive" in note for note in notes)


@pytest.mark.parametrize("old, new", [
    ("trials = 62", ""),
    ("supply_v = 1.62", "supply_v = 1.62V"),
    ("end -0.818049 verdict 1", "end -0.818049 verdict"),
    ("overdrive 0.000482838 ", "overdrive 0.000482838 0.000482838 "),
    ("outn 6.9567E-09 end -0.818049", "outn none end -0.818049"),
])
def test_schematic_run_with_a_missing_or_garbled_line_fails(old, new):
    text = case_log("recovery_ss_cold.txt")
    assert old in text
    with pytest.raises(recovery.RecoveryError):
        recovery.evaluate(text.replace(old, new))
