import argparse
import json
import math
import os
import re
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from katrim import spice
from katrim.probes import comparator

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "sizing"
REPORT = ROOT / "doc" / "sizing.md"
RESULT = ROOT / "katrim" / "sizing_result.toml"
RUNS = ROOT / "doc" / "sizing_runs.json"
LIMITS = ROOT / "signoff" / "comparator.limits.toml"

BOLTZMANN = 1.380649e-23
OVERDRIVE = 1e-3
NOISE_TARGET_UV = 350.0
DECISION_TARGET_PS = 750.0
POWER_TARGET_UW = 280.0
AREA_TARGET_UM2 = 5000.0
STEP_PLAN_MV = 0.6
STEP_RAISED_MV = 0.75
MAJORITY_REFERENCE = 15
MAJORITY_LARGEST = 101
YIELD_SIGMAS = 3.09
DNL_TARGET_STEPS = 0.25
MEMORY_TARGET_MV = 0.1
SIGMA_COVER = 4.5
OFFSET_SAMPLES = 200
OFFSET_SEED = 1
DIRECT_SAMPLES = 40
DIRECT_SEED = 101
DIRECT_COPIES = 4
DIRECT_SPAN = 0.04
DIRECT_CORNERS = ("tt", "ss_cold")
EXTRA_CAP_FF = 1.0
STACKED_OFFSET = 0.005
HOT_CORNERS = ("tt", "ss_hot", "ff_hot")
OFFSET_CORNERS = ("tt", "ss_cold", "ff_hot")
TRIM_CORNERS = ("ss_cold", "ff_hot")
UNIT_CORNERS = ("tt", "ff_hot", "ss_cold")
POWER_CORNERS = ("ff_hot", "ff_cold")
FULL_CODE = 2 ** comparator.BITS - 1
EVERY_CORNER_CODES = (1, -1, FULL_CODE, -FULL_CODE)
DECISION_CODES = (0, FULL_CODE, -FULL_CODE)
CARRY_STEPS = ((7, 8), (15, 16), (31, 32), (47, 48), (55, 56))
TRIM_CODES = (1, -1, FULL_CODE, -FULL_CODE) + tuple(sign * code for pair in CARRY_STEPS for code in pair
                                                      for sign in (1, -1))

# The test cells take 10.5 to 13 um2 of layout, taps and local wiring included, per um of device width. The drawn
# bank caparray_l0p74 holds 63 units of 0.421 fF in 581 um2 with its dummy ring, 0.0457 fF/um2. Rings and routing
# are taken as a third on top.
AREA_PER_WIDTH_UM = 12.0
BANK_FF_PER_UM2 = 63 * 0.4211 / 581
AREA_OVERHEAD = 1 / 3
GOAL_DECISION_SHARE = 1.1
GOAL_RANGE_SHARE = 0.75

SIZES = comparator.Sizes()
OUTPUT_PLACEMENT = SIZES.with_values(bank_node="output")
FIRST_REVISION = SIZES.with_values(plate_drive="gate", local_wiring_cap=2.0, inner_equalizer_width=4.0,
                                   latch_tail_width=6.0, latch_p_width=6.0, drive_inverter_n_width=2.0,
                                   drive_inverter_p_width=4.0, drive_buffer_n_width=2.0, drive_buffer_p_width=4.0,
                                   output_n_width=3.0, output_p_width=8.0)
STOP_WIDTH = 16.0
ATTEMPTS = {
    "first revision": FIRST_REVISION,
    "plate line": FIRST_REVISION.with_values(plate_drive="line", local_wiring_cap=0.5),
    "attempt 1": FIRST_REVISION.with_values(plate_drive="line", local_wiring_cap=0.5, stop_width=STOP_WIDTH),
    "attempt 2": SIZES,
    "attempt 3": SIZES.with_values(tail_width=12.0, tail_fingers=12, clock_first_n_width=2.0, clock_first_p_width=4.0,
                                   clock_second_n_width=3.0, clock_second_p_width=6.0, input_length=0.25),
    "local wiring": SIZES.with_values(local_wiring_cap=2.0),
}
CHOSEN_ATTEMPT = "attempt 2"
STOP_ATTEMPT = "attempt 1"
LATCH_TAIL_FAULT = SIZES.with_values(latch_tail_width=0.42)
LONG_LINE = SIZES.with_values(line_from_bit=1)
LINE_CODES = (0, 1, 7, 8)


class SizingError(RuntimeError):
    """The sizing study cannot settle a figure from its runs."""


def clock_period_ps(tau_ps, supply, handed_mv, other_ps=0.0):
    """T_CLK = 2 (tau ln(VDD / V_XY0) + the other stages' delays), the period whose half lets a pair regenerate V_XY0
    to the supply after the stages around it."""
    if tau_ps <= 0 or supply <= 0 or handed_mv <= 0 or other_ps < 0:
        raise SizingError(f"clock period needs positive tau, supply and V_XY0 and no negative delay, got {tau_ps}, "
                          f"{supply}, {handed_mv}, {other_ps}")
    return 2 * (tau_ps * math.log(supply / (handed_mv * 1e-3)) + other_ps)


def noise_uv(gm_us, integration_ps, gamma, temperature_c):
    """Input-referred rms noise of a pair integrating onto its drains, 4kT gamma / (A C) with A = gm t / C."""
    if gm_us <= 0 or integration_ps <= 0 or gamma <= 0:
        raise SizingError(f"noise needs positive gm, integration time and gamma, got {gm_us}, {integration_ps}, {gamma}")
    kelvin = temperature_c + 273.15
    return 1e6 * math.sqrt(4 * BOLTZMANN * kelvin * gamma / (gm_us * 1e-6 * integration_ps * 1e-12))


def square_law_gm(current, overdrive):
    """gm of a long-channel device in saturation, 2 Id / (Vgs - Vth)."""
    if overdrive <= 0:
        raise SizingError(f"square law needs a positive overdrive, got {overdrive}")
    return 2 * current / overdrive


def extreme(values, greatest=True):
    """Key and value of the greatest (or least) figure of a mapping, failing on an empty or non-finite one."""
    if not values:
        raise SizingError("no figures to choose from")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"figure of {key} is not a finite number: {value!r}")
    pick = max if greatest else min
    key = pick(values, key=values.get)
    return key, values[key]


def decision_ps(figures):
    """Decision time of a decision run, the later output of the slower order, infinite where one is wrong."""
    if figures["wrong"] > 0:
        return math.inf
    try:
        return max(figures["fall_ps"], figures["rise_ps"])
    except KeyError as error:
        raise SizingError(f"a decision run with no wrong decision did not time {error}") from None


def referral(raised_mv, lowered_mv, offset_v=STACKED_OFFSET):
    """Move of the trip point per volt in series with the stacked pair's p-side gate, from the trip points with the
    gate raised and lowered by offset_v, so that the bend of the transfer over that span cancels."""
    if offset_v <= 0:
        raise SizingError(f"the stacked pair's referral needs a positive offset, not {offset_v}")
    return 1e-3 * (raised_mv - lowered_mv) / (2 * offset_v)


def steps(trips):
    """Trim figures from the trip points in mV by signed code: first steps, carry steps, mean step and ranges.

    A positive step moves the trip point away from code zero, so a negative one is a transfer that turns back."""
    zero = trips[0]
    found = {"step_positive_mv": trips[1] - zero, "step_negative_mv": zero - trips[-1],
             "range_positive_mv": trips[FULL_CODE] - zero, "range_negative_mv": zero - trips[-FULL_CODE]}
    found["mean_step_mv"] = (found["range_positive_mv"] + found["range_negative_mv"]) / (2 * FULL_CODE)
    for low, high in CARRY_STEPS:
        if low in trips and high in trips:
            found[f"step_{high}_positive_mv"] = trips[high] - trips[low]
            found[f"step_{high}_negative_mv"] = trips[-low] - trips[-high]
    return found


def every_step(rows):
    """Each step figure of the corners' trim figures, named by its corner and kind."""
    return {f"{name} {key.replace('_mv', '').replace('_', ' ')}": value for name, row in rows.items()
            for key, value in row.items() if key.startswith("step_")}


def worst_step(rows):
    """Corner and value of the largest step of any kind over the corners' trim figures."""
    return extreme(every_step(rows))


def least_step(rows):
    return extreme(every_step(rows), greatest=False)


def noise_error_mv(noise_uv, count):
    """Error of the calibration's decision point that a majority over count noisy decisions leaves in 99.9 % of
    trials, YIELD_SIGMAS times the majority's sigma, which is sqrt(pi/2) sigma / sqrt(count) for a median."""
    if noise_uv <= 0 or count < 1 or count % 2 == 0:
        raise SizingError(f"the calibration's noise error needs a positive noise and an odd count, got {noise_uv}, "
                          f"{count}")
    return 1e-3 * YIELD_SIGMAS * noise_uv * math.sqrt(math.pi / 2 / count)


def majority_count(step_mv, dnl_mv, noise_uv, residual_mv, largest=MAJORITY_LARGEST):
    """Least odd majority count for which the step, its DNL and the calibration's noise error stay under the
    residual limit, or None where no count up to largest does."""
    for count in range(1, largest + 1, 2):
        if step_mv + dnl_mv + noise_error_mv(noise_uv, count) < residual_mv:
            return count
    return None


def run_deck(name, deck, names, optional=()):
    return spice.run(deck, FOLDER / name, list(names), list(optional))


def run_trip(name, sizes, corner, code=0, **options):
    return run_deck(name, comparator.trip_deck(sizes, corner, code, **options), comparator.TRIP_FIGURES)


def run_decision(name, sizes, corner, code=0):
    """Trip point at the code, then the decision run about it."""
    trip = run_trip(f"{name}/trip", sizes, corner, code)
    found = run_deck(name, comparator.decision_deck(sizes, corner, 1e-3 * trip["trip_mv"], code),
                     comparator.DECISION_FIGURES, comparator.DECISION_TIMES)
    return {**trip, **found}


def run_memory(name, sizes, corner, code=0):
    """Trip points after a full-scale decision of either sign, about the code's trip point."""
    centre = 0.0
    found = {}
    if code:
        found = run_trip(f"{name}/trip", sizes, corner, code)
        centre = 1e-3 * found["trip_mv"]
    for sign, label in ((1, "after_positive_mv"), (-1, "after_negative_mv")):
        found.update(run_deck(f"{name}/{label.split('_')[1]}", comparator.memory_deck(sizes, corner, sign, code,
                                                                                      centre=centre), [label]))
    found["memory_mv"] = found["after_positive_mv"] - found["after_negative_mv"]
    return found


def run_budget(name, sizes, corner, code):
    from katrim.probes import budget
    return budget.budget(sizes, corner, code, FOLDER / name)


def run_unit(name, sizes, corner):
    from katrim.probes import trim_unit
    return trim_unit.unit_states(sizes.unit_cap * 1e-15, sizes.unit_plate_cap * 1e-15, sizes.switch_width,
                                 sizes.switch_length, corner_name=corner.name, folder=FOLDER / name)


def run_offset(name, sizes, corner, drain_level):
    from katrim.probes import offset
    inputs, stacked = offset.preamp_offsets(sizes, drain_level, samples=OFFSET_SAMPLES, seed=OFFSET_SEED,
                                            corner_name=corner.name, folder=FOLDER / name)
    return {"input": [float(value) for value in inputs], "stacked": [float(value) for value in stacked],
            "drain_level": drain_level, "samples": OFFSET_SAMPLES, "seed": OFFSET_SEED}


def run_direct(name, sizes, corner, count, seed):
    """One deck of the direct Monte Carlo run, count whole comparators drawn with seed."""
    from katrim.probes import offset
    deck = offset.direct_deck(sizes, count, seed, corner, span=DIRECT_SPAN)
    return {"direct": [float(value) for value in offset.direct_run(deck, FOLDER / name, count)], "seed": seed}


def direct_tasks(corners):
    from katrim.probes import offset
    return [(f"direct_{name}_seed_{seed}", run_direct, (SIZES, corners[name], count, seed))
            for name in DIRECT_CORNERS for count, seed in offset.split(DIRECT_SAMPLES, DIRECT_COPIES, DIRECT_SEED)]


def call(task):
    name, function, arguments = task
    return name, function(name, *arguments)


def run_tasks(tasks, workers):
    """Every task in its own folder, one ngspice thread each, results by task name, longest first."""
    if workers <= 1:
        return dict(map(call, tasks))
    with ProcessPoolExecutor(workers) as pool:
        return dict(pool.map(call, tasks))


def first_tasks(corners):
    """Runs whose figures the later runs do not need."""
    tasks = []
    for name, corner in corners.items():
        tasks += [(f"input_{name}", run_deck, (comparator.input_deck(SIZES, corner), comparator.INPUT_FIGURES)),
                  (f"preamp_{name}", run_deck, (comparator.preamp_deck(SIZES, corner, OVERDRIVE),
                                                comparator.PREAMP_FIGURES)),
                  (f"node_{name}", run_deck, (comparator.node_deck(SIZES, corner), comparator.NODE_FIGURES)),
                  (f"tau_latch_{name}", run_deck, (comparator.tau_deck(SIZES, corner), comparator.TAU_FIGURES)),
                  (f"tau_stacked_{name}", run_deck, (comparator.tau_deck(SIZES, corner, pair="stacked"),
                                                     comparator.TAU_FIGURES)),
                  (f"pulse_{name}", run_deck, (comparator.pulse_deck(SIZES, corner), comparator.PULSE_FIGURES)),
                  (f"memory_{name}_code_0", run_memory, (SIZES, corner)),
                  (f"decision_{name}_code_0", run_decision, (SIZES, corner)),
                  (f"extra_{name}", trip_with, ("extra", corner)),
                  (f"raised_{name}", trip_with, ("raised", corner)),
                  (f"lowered_{name}", trip_with, ("lowered", corner))]
        for code in TRIM_CODES if name in TRIM_CORNERS else EVERY_CORNER_CODES:
            tasks.append((f"trip_{name}_code_{code}", run_trip, (SIZES, corner, code)))
    ss_cold = corners["ss_cold"]
    for name, corner in corners.items():
        for code in (FULL_CODE, -FULL_CODE):
            tasks.append((f"decision_{name}_code_{code}", run_decision, (SIZES, corner, code)))
    for name in TRIM_CORNERS:
        tasks.append((f"memory_{name}_code_{FULL_CODE}", run_memory, (SIZES, corners[name], FULL_CODE)))
    for name in POWER_CORNERS:
        for code in (0, FULL_CODE):
            tasks.append((f"power_{name}_code_{code}", run_deck, (comparator.power_deck(SIZES, corners[name], code),
                                                                 comparator.POWER_FIGURES)))
    tasks.append(("placement_decision_ss_cold", run_decision, (OUTPUT_PLACEMENT, ss_cold)))
    for name in TRIM_CORNERS:
        tasks.append((f"placement_trip_{name}", run_trip, (OUTPUT_PLACEMENT, corners[name], 0)))
        tasks.append((f"placement_extra_{name}", trip_with, ("extra", corners[name], OUTPUT_PLACEMENT)))
    for name in UNIT_CORNERS:
        tasks.append((f"unit_{name}", run_unit, (SIZES, corners[name])))
    for code in (0, FULL_CODE):
        tasks.append((f"budget_ff_hot_code_{code}", run_budget, (SIZES, corners["ff_hot"], code)))
    tasks.append(("fault_latch_tail_ss_cold", run_decision, (LATCH_TAIL_FAULT, ss_cold)))
    for code in LINE_CODES:
        tasks.append((f"long_line_trip_ff_hot_code_{code}", run_trip, (LONG_LINE, corners["ff_hot"], code)))
    return direct_tasks(corners) + tasks + attempt_tasks(corners)


def attempt_tasks(corners):
    """Power at ff_hot and the decision at ss_cold of each attempt but the chosen one, whose figures are the study's,
    and for the self-timed stop the memory and the decision at code zero at every corner."""
    tasks = []
    for attempt, sizes in ATTEMPTS.items():
        if attempt == CHOSEN_ATTEMPT:
            continue
        label = attempt.replace(" ", "_")
        for code in (0, FULL_CODE):
            tasks.append((f"{label}_power_ff_hot_code_{code}", run_deck,
                          (comparator.power_deck(sizes, corners["ff_hot"], code), comparator.POWER_FIGURES)))
        for code in DECISION_CODES:
            tasks.append((f"{label}_decision_ss_cold_code_{code}", run_decision, (sizes, corners["ss_cold"], code)))
    stop = ATTEMPTS[STOP_ATTEMPT]
    label = STOP_ATTEMPT.replace(" ", "_")
    for name, corner in corners.items():
        tasks.append((f"{label}_memory_{name}_code_0", run_memory, (stop, corner)))
        if name != "ss_cold":
            tasks.append((f"{label}_decision_{name}_code_0", run_decision, (stop, corner)))
    return tasks


def trip_with(name, kind, corner, sizes=SIZES):
    """Trip point at code zero with 1 fF more on the p side's bank node, or with a source raising or lowering the p
    side's stacked gate."""
    if kind == "extra":
        return run_trip(name, sizes, corner, 0, extra_p=EXTRA_CAP_FF)
    sign = {"raised": 1, "lowered": -1}[kind]
    return run_trip(name, sizes, corner, 0, offset_stacked=sign * STACKED_OFFSET)


def study(workers):
    corners = spice.corners(LIMITS)
    results = {"corners": {name: vars(corner) for name, corner in corners.items()}, "sizes": SIZES.as_table()}
    runs = run_tasks(first_tasks(corners), workers)

    # the offset runs hold the input drains where the bias runs found them
    offsets = [(f"offset_{name}", run_offset, (SIZES, corners[name], 1e-3 * runs[f"input_{name}"]["drain_mv"]))
               for name in OFFSET_CORNERS]
    runs.update(run_tasks(offsets, workers))
    results["runs"] = runs
    return results


def corner_rows(results):
    """Figures of each corner from its runs."""
    order = list(spice.corners(LIMITS))
    if sorted(order) != sorted(results["corners"]):
        raise SizingError(f"the saved runs cover {sorted(results['corners'])}, the lock {sorted(order)}")
    runs = results["runs"]
    rows = {}
    for name in order:
        corner = spice.Corner(**results["corners"][name])
        bias, preamp, node = runs[f"input_{name}"], runs[f"preamp_{name}"], runs[f"node_{name}"]
        latch, stacked = runs[f"tau_latch_{name}"], runs[f"tau_stacked_{name}"]
        decision = runs[f"decision_{name}_code_0"]
        trips = {0: decision["trip_mv"]}
        trips.update({int(key.rsplit("_", 1)[1]): found["trip_mv"] for key, found in runs.items()
                      if key.startswith(f"trip_{name}_code_")})
        codes = {code: runs[f"decision_{name}_code_{code}"] for code in DECISION_CODES}
        row = {
            "decision_ps": decision_ps(decision), "wrong": sum(found["wrong"] for found in codes.values()),
            "repeated_wrong": sum(found["repeated_wrong"] for found in codes.values()), "trip_mv": decision["trip_mv"],
            "worst_decision_ps": max(decision_ps(found) for found in codes.values()),
            **{f"decision_code_{code}_ps": decision_ps(found) for code, found in codes.items()},
            "memory_mv": runs[f"memory_{name}_code_0"]["memory_mv"],
            "sensitivity_mv_per_ff": (runs[f"extra_{name}"]["trip_mv"] - decision["trip_mv"]) / EXTRA_CAP_FF,
            "referral": referral(runs[f"raised_{name}"]["trip_mv"], runs[f"lowered_{name}"]["trip_mv"]),
            "input_noise_uv": noise_uv(bias["gm_us"], preamp["integration_ps"], bias["gamma"], corner.temp),
            **steps(trips),
        }
        row["stacked_noise_uv"] = abs(row["referral"]) * noise_uv(bias["stacked_gm_us"], preamp["integration_ps"],
                                                                  bias["gamma"], corner.temp)
        row["noise_uv"] = math.hypot(row["input_noise_uv"], row["stacked_noise_uv"])

        # each pair's period, with the measured delays of the stages around it
        output_ps = row["decision_ps"] - decision["latch_ps"]
        handed_latch = min(preamp["gain"] * OVERDRIVE * 1e3, corner.vdd * 1e3 / 2)
        handed_stacked = preamp["stacked_gain"] * OVERDRIVE * 1e3
        row["latch_other_ps"] = decision["buffered_ps"] + preamp["integration_ps"] + output_ps
        row["stacked_other_ps"] = (decision["buffered_ps"] + preamp["stacked_ps"]
                                   + row["decision_ps"] - decision["preamp_ps"])
        row["latch_period_ps"] = clock_period_ps(latch["tau_ps"], corner.vdd, handed_latch, row["latch_other_ps"])
        row["stacked_period_ps"] = clock_period_ps(stacked["tau_ps"], corner.vdd, handed_stacked,
                                                   row["stacked_other_ps"])
        row["handed_latch_mv"], row["handed_stacked_mv"] = handed_latch, handed_stacked
        rows[name] = row
    return rows


def offset_rows(results, rows):
    """The whole preamp's offset at each corner of the offset runs, with that corner's referral."""
    from katrim.probes import offset
    found = {}
    for name in OFFSET_CORNERS:
        run = results["runs"][f"offset_{name}"]
        whole = offset.whole(run["input"], run["stacked"], rows[name]["referral"])
        stacked_share = offset.whole([0.0] * len(run["stacked"]), run["stacked"], rows[name]["referral"])
        sigma = offset.sigma(whole)
        found[name] = {"sigma_mv": 1e3 * sigma, "input_sigma_mv": 1e3 * offset.sigma(run["input"]),
                       "stacked_sigma_mv": 1e3 * offset.sigma(run["stacked"]),
                       "stacked_share_mv": 1e3 * offset.sigma(stacked_share),
                       "mean_mv": 1e3 * sum(whole) / len(whole), "largest_mv": 1e3 * offset.largest(whole),
                       "expected_largest_40_mv": 1e3 * offset.expected_largest(sigma, 40),
                       "expected_largest_500_mv": 1e3 * offset.expected_largest(sigma, 500),
                       "drain_mv": 1e3 * run["drain_level"], "samples": run["samples"], "seed": run["seed"]}
    for name in DIRECT_CORNERS:
        values = [value for key, run in results["runs"].items() if key.startswith(f"direct_{name}_seed_")
                  for value in run["direct"]]
        if len(values) != DIRECT_SAMPLES:
            raise SizingError(f"the direct runs at {name} hold {len(values)} samples, not {DIRECT_SAMPLES}")
        found[f"direct_{name}"] = {"sigma_mv": 1e3 * offset.sigma(values), "samples": len(values),
                                   "mean_mv": 1e3 * sum(values) / len(values), "largest_mv": 1e3 * offset.largest(values)}
    return found


def power_rows(results):
    """Each supply line and the total of every power run, and the worse code at each corner."""
    runs = results["runs"]
    found = {}
    for name in POWER_CORNERS:
        codes = {code: {**runs[f"power_{name}_code_{code}"]} for code in (0, FULL_CODE)}
        for lines in codes.values():
            lines["total_uw"] = sum(lines[line] for line in comparator.POWER_FIGURES)
        worse, total = extreme({code: lines["total_uw"] for code, lines in codes.items()})
        found[name] = {"codes": codes, "worse_code": worse, "worse_uw": total}
    return found


def step_budget(rows, step_mv, noise_uv):
    """The step target and the calibration's residual budget: the largest step, the largest DNL of any corner in mV,
    and the noise error of a majority over MAJORITY_REFERENCE decisions and over the least count that closes it."""
    residual = limits_table()["residual"]["max"]
    dnl = extreme({f"{name} {key.replace('_mv', '').replace('_', ' ')}": abs(value - row["mean_step_mv"])
                   for name, row in rows.items() for key, value in row.items()
                   if key.startswith("step_")})
    count = majority_count(step_mv, dnl[1], noise_uv, residual)
    found = {"step_mv": step_mv, "dnl": dnl, "noise_uv": noise_uv, "residual_mv": residual,
             "reference_error_mv": noise_error_mv(noise_uv, MAJORITY_REFERENCE), "count": count}
    found["reference_sum_mv"] = step_mv + dnl[1] + found["reference_error_mv"]
    if count is not None:
        found["count_error_mv"] = noise_error_mv(noise_uv, count)
        found["count_sum_mv"] = step_mv + dnl[1] + found["count_error_mv"]
    found["target_mv"] = STEP_RAISED_MV if count is not None and step_mv <= STEP_RAISED_MV else STEP_PLAN_MV
    return found


def attempt_rows(results):
    """Power at ff_hot, line by line at the worse code, and the slowest decision at ss_cold of each attempt."""
    runs = results["runs"]
    found = {}
    for attempt, sizes in ATTEMPTS.items():
        label = attempt.replace(" ", "_")
        if attempt == CHOSEN_ATTEMPT:
            power = {code: runs[f"power_ff_hot_code_{code}"] for code in (0, FULL_CODE)}
            decisions = {code: runs[f"decision_ss_cold_code_{code}"] for code in DECISION_CODES}
        else:
            power = {code: runs[f"{label}_power_ff_hot_code_{code}"] for code in (0, FULL_CODE)}
            decisions = {code: runs[f"{label}_decision_ss_cold_code_{code}"] for code in DECISION_CODES}
        totals = {code: sum(lines[line] for line in comparator.POWER_FIGURES) for code, lines in power.items()}
        worse, total = extreme(totals)
        slow_code, slow = extreme({code: decision_ps(found) for code, found in decisions.items()})
        found[attempt] = {"worse_code": worse, "power_uw": total, "lines": power[worse], "decision_ps": slow,
                          "slow_code": slow_code, "wrong": sum(run["wrong"] + run["repeated_wrong"]
                                                               for run in decisions.values()),
                          "changes": changes(FIRST_REVISION, sizes)}
    return found


def changes(before, after):
    """Sizes that differ between two probes, as name, old and new value."""
    old, new = before.as_table(), after.as_table()
    return [(name, old[name], new[name]) for name in old if old[name] != new[name]]


def stop_rows(results):
    """Memory and decision at code zero of the self-timed stop's attempt at every corner."""
    runs = results["runs"]
    label = STOP_ATTEMPT.replace(" ", "_")
    found = {}
    for name in results["corners"]:
        decision = runs[f"{label}_decision_{name}_code_0"]
        memory = runs[f"{label}_memory_{name}_code_0"]
        found[name] = {"memory_mv": memory["memory_mv"], "decision_ps": decision_ps(decision),
                       "wrong": decision["wrong"] + decision["repeated_wrong"]}
    return found


def summarise(results):
    """Figures and targets of the study, from its runs."""
    runs = results["runs"]
    rows = corner_rows(results)
    offsets = offset_rows(results, rows)
    systematic = abs(rows["ss_cold"]["trip_mv"])
    cover_sigma = extreme({"offset runs": offsets["ss_cold"]["sigma_mv"],
                           "direct runs": offsets["direct_ss_cold"]["sigma_mv"]})
    need = SIGMA_COVER * cover_sigma[1] + systematic
    budget = {"code_0": rows["ss_cold"]["decision_ps"]}
    budget.update({f"code_{code}": rows["ss_cold"][f"decision_code_{code}_ps"] for code in (FULL_CODE, -FULL_CODE)})
    edges = {code: runs[name]["buffered_ps"] for code, name in
             ((0, "decision_ss_cold_code_0"), (FULL_CODE, f"decision_ss_cold_code_{FULL_CODE}"),
              (-FULL_CODE, f"decision_ss_cold_code_{-FULL_CODE}"))}
    memories = {f"{name} code 0": abs(row["memory_mv"]) for name, row in rows.items()}
    memories.update({f"{name} code {FULL_CODE}": abs(runs[f"memory_{name}_code_{FULL_CODE}"]["memory_mv"])
                     for name in TRIM_CORNERS})
    trim_rows = {name: {key: value for key, value in rows[name].items() if key.startswith("step_")}
                 for name in rows}
    placement = {"drain": {"decision_ps": rows["ss_cold"]["decision_ps"],
                           **{name: rows[name]["sensitivity_mv_per_ff"] for name in TRIM_CORNERS}},
                 "output": {"decision_ps": decision_ps(runs["placement_decision_ss_cold"]),
                            **{name: (runs[f"placement_extra_{name}"]["trip_mv"]
                                      - runs[f"placement_trip_{name}"]["trip_mv"]) / EXTRA_CAP_FF
                               for name in TRIM_CORNERS}}}
    for found in placement.values():
        found["spread"] = found["ff_hot"] / found["ss_cold"]
    sizes = comparator.Sizes(**results["sizes"])
    largest_step = worst_step(trim_rows)
    noisiest = extreme({name: rows[name]["noise_uv"] for name in HOT_CORNERS})
    return {
        "corner": rows, "offset": offsets, "systematic_mv": systematic, "cover_sigma": cover_sigma,
        "cover_need_mv": need,
        "least_range": extreme({name: min(row["range_positive_mv"], row["range_negative_mv"])
                                for name, row in rows.items()}, greatest=False),
        "largest_step": largest_step, "least_step": least_step(trim_rows),
        "slowest": extreme({name: row["worst_decision_ps"] for name, row in rows.items()}),
        "noisiest": noisiest, "step": step_budget(rows, largest_step[1], noisiest[1]),
        "attempts": attempt_rows(results), "stop": stop_rows(results),
        "fault": decision_ps(runs["fault_latch_tail_ss_cold"]),
        "budget": budget, "worst_budget": extreme(budget), "edges": edges,
        "edge_move_ps": max(edges.values()) - min(edges.values()),
        "worst_memory": extreme(memories), "power": power_rows(results), "placement": placement,
        "sizes": sizes, "area": area_estimate(sizes),
    }


def number(value, digits=3):
    if abs(value) >= 100:
        return f"{value:.0f}"
    if abs(value) >= 10:
        return f"{value:.1f}"
    return f"{value:.{digits}g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def margin(value, limit, upper=True):
    """Margin of a figure to a limit, as a share of the limit, positive when met."""
    share = (limit - value) / limit if upper else (value - limit) / limit
    return f"{100 * share:+.0f} %"


def limits_table():
    return {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["spec"]}


def section_opening(results, summary):
    return ["# Sizing study\n",
            "This report is written by `katrim/sizing.py` (`make sizing`) from the figures it saves in "
            "`doc/sizing_runs.json`, and all three are committed. Do not edit it by hand. Each figure names the run "
            "that made it. A run is one ngspice deck in `build/sizing/RUN/`, written by the study from the probe "
            "comparator of `katrim/probes/comparator.py` and run in batch with one thread. The decks are plain SPICE "
            "on the kit's models. The trim capacitors, the plate wiring and the fixed wiring loads are ideal "
            "capacitors in them, every transistor is a kit device, and none of these decks is a signed-off block.\n"]


def section_design(results, summary):
    sizes = summary["sizes"]
    out = ["## Design\n",
           "The probe comparator is the revised plan's double-tail design. A two-inverter clock buffer drives the "
           "preamp's tail, resets and equalizers. The input pair integrates on its drains, drain_p and drain_n, "
           "which an nfet from the supply resets to a threshold below it, and a stacked cross-coupled nfet pair on "
           "those drains regenerates onto dp and dn, which pfets reset to the supply. Equalizers join the two input "
           "drains and join dp to dn during reset. The latch has its tail pfets, gated by dp and dn, next to its "
           "outputs and its cross-coupled pfets at the supply. Each output is pulled up through one inverter from "
           "its own latch output and pulled down through two from the other, and a weak cross-coupled pair holds "
           f"both through the reset phase. Each output carries {number(sizes.load_cap)} fF.\n",
           "Each input drain carries a six-bit bank of 2^k units of "
           f"{number(sizes.unit_cap)} fF, each unit's plate with {number(sizes.unit_plate_cap)} fF of wiring to "
           "vss as the drawn capacitor array extracts it, over one nfet switch of 2^k fingers of "
           f"{number(sizes.switch_width)}/{number(sizes.switch_length)} um. The side is decoded before the banks, "
           "so a positive code loads the p side and a negative one the n side. A pulse started by the clock's "
           "falling edge, from an odd chain of inverters on the first clock inverter's output, returns each "
           "deselected plate to vss through "
           f"{number(100 * sizes.reset_share)} % of its bit's own fingers, and at least one. One line carries the "
           f"pulse to the reset fingers of bits {sizes.line_from_bit} to {comparator.BITS - 1} in both banks (CR21). "
           "A selected bit's other fingers hold its plate on vss, so the pulse on its reset fingers changes nothing "
           f"there. The reset fingers of bits 0 to {sizes.line_from_bit - 1} take a NAND of the inverted decode and "
           "the inverted pulse, which keeps them on while the bit is selected. The chain, the line and the NANDs "
           "hang on the clock path whatever the code.\n",
           f"Nets that run between stages carry {number(sizes.wiring_cap)} fF of wiring each, the plate-reset line "
           f"that many for each bank, and nets that stay inside one stage (the pulse chain, the latch's middle nodes, "
           f"the drive inverters' outputs) {number(sizes.local_wiring_cap)} fF. Each bank's top plate carries "
           f"{number(sizes.bank_top_cap)} fF more, the drawn array's load besides its plates. The first revised "
           "study put the routed figure on every inner node, and the attempts below give what that estimate "
           "costs.\n",
           "The study departs from the plan in the places below. The NANDs of bits 1 and 2 rest on the study's own "
           "runs, and the others on probe runs made on copies of this probe while the study was set up, which are "
           "not part of `make sizing`. Each was kept because the plan's form failed a target there.\n",
           f"- The input drains have an nfet equalizer of {number(sizes.inner_equalizer_n_width)} um, gated by the first "
           f"clock inverter's output, beside the {number(sizes.inner_equalizer_width)} um pfet one. At ss_cold the "
           "drains reset to about 0.75 V, where the pfet barely conducts. Without the nfet, a full-scale decision "
           "left 0.13 mV in the next one at ss_cold, and the trim transfer turned back at the carries from 15 to "
           "16 and from 31 to 32. With a 4 um nfet the range at ss_cold fell from 20 to 13 mV in probe runs, "
           "because the more heavily loaded drain then resets lower and starts its fall ahead.\n",
           "- Each output's pull-down nfet is gated through a second inverter instead of by the other latch output "
           "itself. Gated directly, the held output's Miller charge favoured the last decision, 0.11 mV at ss_hot.\n",
           "- The stacked pair is 6/0.15 um, not 2/0.15 um. The referral runs below put its offset at the input at "
           "about 0.4 of its own, not the plan's 0.1 to 0.15, because the input pair builds only about 1.5 times "
           "the input on its drains before the stacked pair takes over. With 2/0.15 um the whole preamp's sigma "
           "was about 12 mV at ss_cold, three times what the trim range covers. Larger pairs (8/0.15, 4/0.3 and "
           "8/0.3 um) cut it further but took 1045 to 1216 ps at ss_cold.\n",
           "- The latch's reset nfets are 1 um. With 0.42 um they did not clear the latch outputs within the reset "
           "phase at ss_hot, which left 0.2 mV of memory there.\n",
           "- The largest bits reset their plates through an eighth of their own fingers, four for bit 5, where the "
           "plan takes one finger a bit, to give a plate of 32 units a shorter settling time within the shortest "
           "pulse, at the fast corners. In probe runs on these sizes, one finger a bit saved 9 uW at ff_hot but "
           "left 0.11 mV of memory at ss_hot and the bit 5 plate 0.25 V above vss at ff_hot as the evaluation "
           "started.\n",
           long_line_note(results),
           "- A bisection trial is two cycles long, the first at the same input. The nfet reset charges the input "
           "drains in weak inversion and does not settle in one reset phase, so a trial started from the operating "
           "point put the trip point at full code 2.5 mV away from where repeated decisions put it at ss_cold. A "
           "trial is read after a 6 ns evaluation, only once the latch outputs are more than half the supply "
           "apart. A trial that has not resolved runs once more 1 uV higher, because within about 20 nV of its trip "
           "point the latch at ss_cold takes longer than the evaluation to resolve, and a trial still unresolved "
           "then stops the run (DR18). One of the direct runs at ss_cold landed that close in a study run before "
           "the second try was added.\n"]
    return out


def long_line_note(results):
    runs = results["runs"]
    trips = {code: runs[f"long_line_trip_ff_hot_code_{code}"]["trip_mv"] for code in LINE_CODES}
    first, carry = trips[1] - trips[0], trips[8] - trips[7]
    chosen = {code: runs[name]["trip_mv"] for code, name in ((0, "decision_ff_hot_code_0"), (1, "trip_ff_hot_code_1"),
                                                             (7, "trip_ff_hot_code_7"), (8, "trip_ff_hot_code_8"))}
    return ("- Bits 1 and 2 keep their NANDs, where the reviewer's proposal put every bit but bit 0 on the line. A "
            "selected bit on the line has its reset finger off during the evaluation, which leaves bit 1 with half "
            "of its fingers on and bit 2 with three quarters, and their plates then follow the drain's fall less "
            "closely. The long-line runs (`long_line_trip_ff_hot_code_K`) put the line on bits 1 to 5, and the "
            f"step from 7 to 8 at ff_hot came out {number(carry)} mV against {number(first)} mV for the first "
            f"step. With the NANDs on bits 0 to 2 the same steps are {number(chosen[8] - chosen[7])} and "
            f"{number(chosen[1] - chosen[0])} mV.\n")


def section_sizes(results, summary):
    rows = [[field, number(value) if isinstance(value, float) else str(value).lower()]
            for field, value in summary["sizes"].as_table().items()]
    return ["### Sizes\n", "Widths and lengths in um, capacitances in fF.\n", table(["size", "value"], rows)]


def section_preamp(results, summary):
    runs = results["runs"]
    rows = summary["corner"]
    return ["## Preamp\n",
            "The bias runs (`input_CORNER`) hold dp and dn 0.3 V below the supply with the tail on and the inputs "
            "at the common mode, and the input drains settle where the stacked pair carries the input pair's "
            "current. gamma is the input device's drain current noise at 1 GHz over 4kT gm. The gain runs "
            "(`preamp_CORNER`) clock two cycles with +1 mV at code zero and measure the second. The stacked pair "
            "takes over when the common mode of dp and dn has fallen by a tenth of the supply, and the latch when "
            "its leading output has risen by a tenth. The integration time runs from the buffered clock to the "
            "latch's take-over. The drain gain is the difference on the input drains at the stacked pair's "
            "take-over over the input, and A the difference on dp and dn at the latch's. The capacitances come from "
            "AC runs at the bias point (`node_CORNER`), bank and wiring included.\n",
            table(["corner", "drain reset (mV)", "drain at bias (mV)", "Id (uA)", "gm (uS)", "Id/gm (mV)",
                   "stacked gm (uS)", "gamma", "integration (ps)", "drain gain", "A", "C drain (fF)", "C dp (fF)"],
                  [[name, number(runs[f"preamp_{name}"]["reset_drain_mv"]), number(runs[f"input_{name}"]["drain_mv"]),
                    number(runs[f"input_{name}"]["id_ua"]), number(runs[f"input_{name}"]["gm_us"]),
                    number(runs[f"input_{name}"]["id_over_gm_mv"]), number(runs[f"input_{name}"]["stacked_gm_us"]),
                    number(runs[f"input_{name}"]["gamma"]), number(runs[f"preamp_{name}"]["integration_ps"]),
                    number(runs[f"preamp_{name}"]["stacked_gain"]), number(runs[f"preamp_{name}"]["gain"]),
                    number(runs[f"node_{name}"]["drain_ff"]), number(runs[f"node_{name}"]["node_ff"])]
                   for name in rows])]


def section_regeneration(results, summary):
    runs = results["runs"]
    rows = summary["corner"]
    return ["## Regeneration and clock period\n",
            "Two pairs regenerate in turn. The tau runs hold each at a metastable point and inject a differential AC "
            "current at its two nodes. Half the differential admittance is -g + jwC, and tau = C/g. The latch runs "
            "(`tau_latch_CORNER`) hold dp and dn at 0 V, so both latch tails are fully on. The stacked pair's runs "
            "(`tau_stacked_CORNER`) feed dp and dn 0.3 V below the supply through inductors and ground the input "
            "drains at the test frequency through large capacitors, with the tail on. Only node voltages are "
            "read.\n",
            "Each pair's period is T_CLK = 2 (tau ln(VDD/V_XY0) + the other stages' delays). For the stacked pair "
            "V_XY0 is the drain difference at its take-over for 1 mV, and the other stages are the buffer, the "
            "integration up to that take-over and the path from dn at half supply to the later output. For the "
            "latch V_XY0 is A times 1 mV, at most half the supply, and the other stages are the buffer, the "
            "integration and the path from the latch output at half supply to the later output. The delays come "
            "from the gain runs and from the decision runs at code zero, and the last column is twice the decision "
            "time, the period that the decision runs imply.\n",
            table(["corner", "stacked gm (uS)", "stacked C (fF)", "stacked tau (ps)", "V_XY0 (mV)", "T_CLK (ps)",
                   "latch gm (uS)", "latch C (fF)", "latch tau (ps)", "V_XY0 (mV)", "T_CLK (ps)",
                   "twice the decision (ps)"],
                  [[name, number(runs[f"tau_stacked_{name}"]["gm_us"]), number(runs[f"tau_stacked_{name}"]["c_ff"]),
                    number(runs[f"tau_stacked_{name}"]["tau_ps"]), number(rows[name]["handed_stacked_mv"]),
                    number(rows[name]["stacked_period_ps"]), number(runs[f"tau_latch_{name}"]["gm_us"]),
                    number(runs[f"tau_latch_{name}"]["c_ff"]), number(runs[f"tau_latch_{name}"]["tau_ps"]),
                    number(rows[name]["handed_latch_mv"]), number(rows[name]["latch_period_ps"]),
                    number(2 * rows[name]["decision_ps"])] for name in rows]),
            "The stacked pair's gates have full overdrive while dp and dn are still high, so its tau is short at "
            "every corner. At ss_cold the latch sits below threshold at its metastable point, and its tau is "
            "several hundred picoseconds. There the period formula with the latch's tau overstates the period, "
            "because dp and dn are already far apart when the latch takes over, and the decision runs follow the "
            "stacked pair instead. The tau bench's fit of the latch's tau must therefore use the smallest "
            "overdrives only (DR27).\n"]


def statistical_error():
    """Relative standard error in % of a sigma from the direct runs' sample count."""
    return 100 / math.sqrt(2 * (DIRECT_SAMPLES - 1))


def section_offset(results, summary):
    offsets = summary["offset"]
    rows = summary["corner"]
    first = offsets[OFFSET_CORNERS[0]]
    statistical = statistical_error()
    out = ["## Offset\n",
           f"The offset runs (`offset_CORNER`) put {first['samples']} copies of the preamp's two pairs in one deck on "
           f"the corner's mismatch models with seed {first['seed']}. Each copy holds its input drains at the level "
           "the bias run found and finds the input difference that balances the input pair's drain currents, and "
           "the gate difference that balances its stacked pair's currents with their sources at that level. The "
           "referral runs (`raised_CORNER` and `lowered_CORNER`) bisect the trip point with the p side's stacked "
           f"gate {number(1e3 * STACKED_OFFSET)} mV above and below dn, and the move over the span is the stacked "
           "pair's referral to the input. Each sample's whole offset is its input pair's offset plus its stacked "
           "pair's, referred.\n",
           table(["corner", "drain held at (mV)", "input pair sigma (mV)", "stacked pair sigma (mV)", "referral",
                  "stacked share at the input (mV)", "whole sigma (mV)", "mean (mV)", "largest (mV)",
                  "expected largest of 40 (mV)", "expected largest of 500 (mV)"],
                 [[name, number(offsets[name]["drain_mv"]), number(offsets[name]["input_sigma_mv"]),
                   number(offsets[name]["stacked_sigma_mv"]), number(rows[name]["referral"], 2),
                   number(offsets[name]["stacked_share_mv"]), number(offsets[name]["sigma_mv"]),
                   number(offsets[name]["mean_mv"], 2), number(offsets[name]["largest_mv"]),
                   number(offsets[name]["expected_largest_40_mv"]), number(offsets[name]["expected_largest_500_mv"])]
                  for name in OFFSET_CORNERS]),
           f"As a second method, the direct runs (`direct_CORNER_seed_K`) bisect the trip point of {DIRECT_SAMPLES} "
           f"whole probe comparators at tt and at ss_cold on the mismatch models, {DIRECT_COPIES} to a deck with "
           f"seeds from {DIRECT_SEED}, every device drawing its own mismatch. A sigma from {DIRECT_SAMPLES} samples "
           f"carries a statistical error of about {number(statistical, 2)} %.\n",
           table(["corner", "direct sigma (mV)", "from the two pairs (mV)", "ratio", "direct mean (mV)",
                  "direct largest (mV)"],
                 [[name, number(offsets[f"direct_{name}"]["sigma_mv"]), number(offsets[name]["sigma_mv"]),
                   number(offsets[f"direct_{name}"]["sigma_mv"] / offsets[name]["sigma_mv"]),
                   number(offsets[f"direct_{name}"]["mean_mv"], 2), number(offsets[f"direct_{name}"]["largest_mv"])]
                  for name in DIRECT_CORNERS])]
    return out


def section_noise(results, summary):
    rows = summary["corner"]
    limits = limits_table()
    return ["## Noise\n",
            "The input pair's noise integrated on its drains is 4kT gamma/(A C) with A = gm t/C the gain of plain "
            "integration, so 4kT gamma/(gm t), with gm from the bias run and t the integration time of the gain run. "
            "The stacked pair's own noise is bounded the same way from its gm at the bias point and the same time, "
            "with the input device's gamma, and referred to the input by the referral of the offset runs. The two "
            "add in power. The regeneration of the stacked pair amplifies its own noise as much as the signal, so "
            "no credit is taken for it. The noise bench places both.\n",
            table(["corner", "temperature (°C)", "input pair (uV rms)", "stacked pair bound (uV rms)",
                   "total (uV rms)", "to the limit", "to the target"],
                  [[name, number(results["corners"][name]["temp"]), number(rows[name]["input_noise_uv"]),
                    number(rows[name]["stacked_noise_uv"]), number(rows[name]["noise_uv"]),
                    margin(rows[name]["noise_uv"], limits["noise"]["max"]),
                    margin(rows[name]["noise_uv"], NOISE_TARGET_UV)] for name in rows])]


def section_trim(results, summary):
    runs = results["runs"]
    rows = summary["corner"]
    sizes = summary["sizes"]
    out = ["## Trim bank\n",
           "The trip runs (`trip_CORNER_code_K`) bisect the trip point at signed codes, each trial two cycles at "
           "the same input, and the decision runs give code zero's. At every corner they run codes +-1 and +-63, "
           "and at ss_cold and ff_hot, where the range is least and the step greatest, also both codes of the "
           "carries below, where the count of deselected reset fingers jumps. A step is the move of the trip "
           "point away from code zero, so a negative step is a transfer that turns back. The sensitivity runs "
           "(`extra_CORNER`) add 1 fF on drain_p at code zero.\n",
           table(["corner", "sensitivity (mV/fF)", "step +1 (mV)", "step -1 (mV)", "mean step (mV)",
                  "range + (mV)", "range - (mV)"],
                 [[name, number(row["sensitivity_mv_per_ff"]), number(row["step_positive_mv"]),
                   number(row["step_negative_mv"]), number(row["mean_step_mv"]), number(row["range_positive_mv"]),
                   number(row["range_negative_mv"])] for name, row in rows.items()]),
           table(["carry"] + [f"{name} {sign} (mV)" for name in TRIM_CORNERS for sign in ("+", "-")],
                 [[f"{low} to {high}"] + [number(rows[name][f"step_{high}_{sign}_mv"]) for name in TRIM_CORNERS
                                          for sign in ("positive", "negative")] for low, high in CARRY_STEPS])]
    step_name, step_value = summary["largest_step"]
    low_name, low_value = summary["least_step"]
    least_name, least_value = summary["least_range"]
    offsets = summary["offset"]
    step = summary["step"]
    out.append(f"The largest step is {number(step_value)} mV ({step_name}), against the plan's {STEP_PLAN_MV} mV "
               f"target. The plan lets the target rise to {STEP_RAISED_MV} mV where the largest step, its DNL and the "
               "calibration's noise error stay under the residual limit. The DNL here is the largest distance of any "
               f"step from its corner's mean step, {number(step['dnl'][1])} mV ({step['dnl'][0]}). The noise error is "
               f"{YIELD_SIGMAS} times the sigma of a majority vote, sqrt(pi/2) sigma/sqrt(N) for N decisions, with "
               f"the noisiest hot corner's {number(step['noise_uv'])} uV. With the plan's majority of "
               f"{MAJORITY_REFERENCE} it is {number(step['reference_error_mv'])} mV, and the sum is "
               f"{number(step['reference_sum_mv'])} mV against {step['residual_mv']} mV. " + (
                   f"A majority of {step['count']} brings the error to {number(step['count_error_mv'])} mV and the "
                   f"sum to {number(step['count_sum_mv'])} mV, so the step target is {step['target_mv']} mV with at "
                   f"least that majority, which the calibration routine takes.\n" if step["count"] is not None else
                   f"No majority up to {MAJORITY_LARGEST} closes it, so the step target stays "
                   f"{step['target_mv']} mV.\n"))
    out.append(f"The least step is {number(low_value)} mV ({low_name}). The least range is {number(least_value)} mV at "
               f"{least_name}. The coverage target at ss_cold is {SIGMA_COVER} times the whole preamp's sigma there, "
               f"the larger of the two methods below ({number(summary['cover_sigma'][1])} mV from the "
               f"{summary['cover_sigma'][0]}), plus the probe's systematic trip point at code zero "
               f"({number(summary['systematic_mv'], 2)} mV), {number(summary['cover_need_mv'])} mV, a margin of "
               f"{margin(least_value, summary['cover_need_mv'], upper=False)}. The probe is symmetric, so its "
               "systematic trip point is close to zero, and the layout's comes from the extracted comparator. A "
               f"sigma from {DIRECT_SAMPLES} samples carries about {number(statistical_error(), 2)} % of statistical "
               "error" + (", more than this margin.\n" if least_value - summary["cover_need_mv"]
                          < statistical_error() / 100 * summary["cover_need_mv"] else ".\n"))
    unit = {name: runs[f"unit_{name}"] for name in UNIT_CORNERS}
    out.append("As a second method, the unit runs (`unit_CORNER`) give the load of one unit in the four states with "
               "the top node 0.3 V below the supply, and the sensitivity times the effective unit predicts the mean "
               "step. The last column is the effective unit with a bit switch and a side switch in series, which "
               "the plan rules out (DR1).\n")
    out.append(table(["corner", "selected (aF)", "deselected (aF)", "effective unit (aF)", "predicted step (mV)",
                      "mean step (mV)", "ratio", "in series (aF)"],
                     [[name, number(1e18 * unit[name]["decoded"]["states"]["selected_set"]),
                       number(1e18 * unit[name]["decoded"]["off_load"]), number(1e18 * unit[name]["decoded"]["step"]),
                       number(rows[name]["sensitivity_mv_per_ff"] * 1e15 * unit[name]["decoded"]["step"]),
                       number(rows[name]["mean_step_mv"]),
                       number(rows[name]["mean_step_mv"] / (rows[name]["sensitivity_mv_per_ff"] * 1e15
                                                            * unit[name]["decoded"]["step"])),
                       number(1e18 * unit[name]["series"]["step"])]
                      for name in UNIT_CORNERS]))
    out.append("### Plate reset\n")
    out.append(f"The pulse runs (`pulse_CORNER`) clock {comparator.PULSE_CYCLES} cycles with decisions alternating at "
               "code zero. The pulse starts after the clock's falling edge, and every reset finger's gate must "
               "fall before the rising edge, so that the drain resets and the equalizers clear what the fingers leave "
               "as they open (DR23). The plates of bits 0 and 5 are read just before each rising edge from the "
               "second on, and the table gives the last reads. Their levels alternate with the decisions, so the "
               "last column compares each level with the one two cycles later, leaving out the first read, which "
               "follows the cycle that started from the operating point.\n")
    out.append(table(["corner", "pulse start after the falling edge (ps)", "pulse width (ps)",
                      "last gate falls before the rising edge (ps)", "bit 0 plate (mV)", "bit 5 plate (mV)",
                      "largest move over two cycles (mV)"],
                     [[name, number(runs[f"pulse_{name}"]["start_ps"]), number(runs[f"pulse_{name}"]["width_ps"]),
                       number(runs[f"pulse_{name}"]["gate_margin_ps"]),
                       number(runs[f"pulse_{name}"][f"plate0_{comparator.PULSE_CYCLES - 1}_mv"]),
                       number(runs[f"pulse_{name}"][f"plate5_{comparator.PULSE_CYCLES - 1}_mv"]),
                       number(plate_move(runs[f"pulse_{name}"]), 2)] for name in rows]))
    out.append("Bit 0's plate sits below vss because its one finger leaves its channel charge on it as it opens. That "
               "charge is the same every cycle, and the drain's share of it is cleared while the drain reset is "
               "still on.\n")
    return out


def plate_move(pulse):
    """Largest change in mV of a read plate level over two cycles, which the alternating decisions leave alone.

    The first read follows the cycle that started from the operating point, so it is left out."""
    moves = []
    for bit in comparator.PULSE_BITS:
        levels = [pulse[f"plate{bit}_{cycle}_mv"] for cycle in range(2, comparator.PULSE_CYCLES)]
        moves += [abs(later - earlier) for earlier, later in zip(levels, levels[2:])]
    if not moves:
        raise SizingError("the pulse run read too few cycles to compare")
    return max(moves)


def section_placement(results, summary):
    placement = summary["placement"]
    return ["### Bank placement\n",
            "The plan puts the banks on the input drains, where the statement of work's preamp outputs would be dp "
            "and dn (DR17). The placement runs (`placement_decision_ss_cold`, `placement_trip_CORNER` and "
            "`placement_extra_CORNER`) repeat the decision run at ss_cold and the sensitivity runs at ss_cold and "
            "ff_hot with the same banks on dp and dn.\n",
            table(["banks on", "decision at ss_cold, code zero (ps)", "sensitivity at ss_cold (mV/fF)",
                   "sensitivity at ff_hot (mV/fF)", "spread, ff_hot over ss_cold"],
                  [[{"drain": "input drains", "output": "dp and dn"}[name], number(found["decision_ps"]),
                    number(found["ss_cold"]), number(found["ff_hot"]), number(found["spread"])]
                   for name, found in placement.items()])]


def section_decision(results, summary):
    runs = results["runs"]
    limits = limits_table()
    stage = runs["decision_ss_cold_code_0"]
    marks = [("buffered clock", stage["buffer_ps"]), ("dn at half supply", stage["preamp_ps"]),
             ("latch output at half supply", stage["latch_ps"]), ("drive inverter", stage["drive_ps"]),
             ("first output", stage["fall_ps"] - stage["fall_skew_ps"]), ("later output", stage["fall_ps"])]
    previous = 0.0
    stage_rows = []
    for label, time in sorted(marks, key=lambda mark: mark[1]):
        stage_rows.append([label, number(time), number(time - previous)])
        previous = time
    edges = summary["edges"]
    return ["## Decision time at ss_cold\n",
            "The decision runs (`decision_CORNER_code_K`, at codes 0, 63 and -63 at every corner) bisect the trip "
            "point at the code, then apply full scale of one sign and "
            "1 mV of the other about it, in both orders, with the second evaluation two nanoseconds long. The "
            "decision time runs from the clock edge at 50 % to the later of the two outputs at 50 %, whichever "
            "switches last. The stages below are from the order that ends with the n side winning, at code zero.\n",
            table(["node reaches 50 %", "after the clock edge (ps)", "stage (ps)"], stage_rows),
            table(["code", "decision time at ss_cold (ps)", "to the 1000 ps limit", "to the 750 ps target",
                   "buffered clock edge (ps)"],
                  [[code.replace("code_", ""), number(value), margin(value, limits["decision"]["max"]),
                    margin(value, DECISION_TARGET_PS), f"{edges[int(code.replace('code_', ''))]:.2f}"]
                   for code, value in summary["budget"].items()]),
            f"The buffered clock edge moves by {summary['edge_move_ps']:.2f} ps between the codes, because the "
            "plate-reset pulse and its gates load the clock path by the same amount at every code (DR22). The "
            "decision runs at the other corners (`decision_CORNER_code_K`) give the times below.\n",
            table(["corner", "code 0 (ps)", "code 63 (ps)", "code -63 (ps)", "wrong, other sign"],
                  [[name, number(row["decision_code_0_ps"]), number(row[f"decision_code_{FULL_CODE}_ps"]),
                    number(row[f"decision_code_{-FULL_CODE}_ps"]), int(row["wrong"])]
                   for name, row in summary["corner"].items()])]


def section_memory(results, summary):
    runs = results["runs"]
    rows = summary["corner"]
    worst_name, worst_value = summary["worst_memory"]
    return ["## Memory and wrong decisions\n",
            "The memory runs (`memory_CORNER_code_K`) bisect the trip point with the first cycle of each trial at "
            "full scale of one sign and the second at the trial's input. The memory is the trip point after "
            "positive full scale less the one after negative full scale, at code zero at every corner and at full "
            "code at ss_cold and ff_hot. The decision runs at codes 0, 63 and -63 also repeat the sign of the "
            "full-scale cycle in two more copies, and the wrong columns count over the three codes.\n",
            table(["corner", "code", "trip after +full scale (mV)", "trip after -full scale (mV)", "memory (mV)",
                   "wrong, other sign", "wrong, same sign"],
                  [[name, 0, number(runs[f"memory_{name}_code_0"]["after_positive_mv"], 2),
                    number(runs[f"memory_{name}_code_0"]["after_negative_mv"], 2), number(rows[name]["memory_mv"], 2),
                    int(rows[name]["wrong"]), int(rows[name]["repeated_wrong"])] for name in rows]
                  + [[name, FULL_CODE, number(runs[f"memory_{name}_code_{FULL_CODE}"]["after_positive_mv"]),
                      number(runs[f"memory_{name}_code_{FULL_CODE}"]["after_negative_mv"]),
                      number(runs[f"memory_{name}_code_{FULL_CODE}"]["memory_mv"], 2), "", ""]
                     for name in TRIM_CORNERS]),
            f"The largest memory is {number(worst_value, 2)} mV ({worst_name}) against the plan's "
            f"{MEMORY_TARGET_MV} mV. The bisections end at a width of about 19 uV, which bounds how finely the "
            "memory is resolved.\n"]


GROUPS = (
    ("clock buffer outputs, tail, reset and equalizer gates", ("clock_bar", "clock_buffered")),
    ("input drains with their banks", ("drain_p", "drain_n", "selected units on drain_p")),
    ("tail source", ("source", "tail_bottom")),
    ("dp and dn", ("dp", "dn")),
    ("latch", ("latch_middle_p", "latch_middle_n", "xp", "xn")),
    ("drive inverters and buffers", ("xp_bar", "xn_bar", "xp_buffered", "xn_buffered")),
    ("self-timed stop", ("running", "stop_middle")),
    ("outputs with 25 fF each", ("outp", "outn")),
)


def node_group(node):
    for label, members in GROUPS:
        if node in members:
            return label
    return "plate-reset pulse, line and NANDs"


def budget_runs(results):
    """The budget runs at ff_hot, each with a row for the selected units of the p side's bank from the unit run."""
    from katrim.probes import budget
    runs = results["runs"]
    unit = runs["unit_ff_hot"]["decoded"]
    supply = results["corners"]["ff_hot"]["vdd"]
    found = {}
    for code in (0, FULL_CODE):
        run = runs[f"budget_ff_hot_code_{code}"]
        row = budget.selected_bank(run, code, 1e15 * unit["states"]["selected_set"], 1e15 * unit["off_load"], supply)
        found[code] = {"nodes": run["nodes"] + [row], "measured": run["measured"]}
    return found


def budget_groups(found):
    """Budget power in uW of each group of nodes, from one budget run."""
    totals = {}
    for row in found["nodes"]:
        label = node_group(row["node"])
        totals[label] = totals.get(label, 0.0) + row["power_uw"]
    return totals


def section_power(results, summary):
    from katrim.probes import budget
    power = summary["power"]
    sizes = summary["sizes"]
    runs = results["runs"]
    limits = limits_table()
    names = [line.replace("vdd_", "") for line in comparator.SUPPLIES]
    rows = []
    for name, found in power.items():
        for code, lines in found["codes"].items():
            rows.append([name, code] + [number(lines[f"{line}_uw"]) for line in comparator.SUPPLIES]
                        + [number(lines["total_uw"])])
    hand = {name: sizes.load_cap * 1e-15 * results["corners"][name]["vdd"] ** 2 / comparator.PERIOD * 1e6
            for name in power}
    out = ["## Power\n",
           "The power runs (`power_CORNER_code_K`) clock 17 cycles at 500 MHz with the input a full-scale square "
           "wave, so the decisions alternate, with 25 fF on each output, and average each supply line over the last "
           "16. The plate line feeds the pulse chain, the plate-reset line and the low bits' NANDs, and the logic line "
           "the drive inverters.\n",
           table(["corner", "code"] + [f"{name} (uW)" for name in names] + ["total (uW)"], rows),
           table(["corner", "worse code", "total (uW)", "to the 300 uW limit", "to the 280 uW target"],
                 [[name, found["worse_code"], number(found["worse_uw"]),
                   margin(found["worse_uw"], limits["power"]["max"]), margin(found["worse_uw"], POWER_TARGET_UW)]
                  for name, found in power.items()]),
           "With the decisions alternating, one output rises every cycle, so the two loads take C V^2 f from the "
           "output line.\n",
           table(["corner", "output line at code zero (uW)", "25 fF by C V^2 f (uW)"],
                 [[name, number(power[name]["codes"][0]["vdd_output_uw"]), number(hand[name])] for name in power])]

    found = budget_runs(results)
    out += ["### Budget at ff_hot\n",
            "The budget runs (`budget_ff_hot_code_K`) take each switched node's capacitance and its rise per cycle "
            "and charge C dV V f to the line that raises it. The capacitance is the imaginary part of the node's "
            f"admittance at {budget.FREQUENCY / 1e9:g} GHz, where the on-resistance of a reset or a pair in triode "
            "no longer joins the node to its neighbours, taken as the mean of two operating points, the clock low "
            "and the clock high with the latch decided. The rise is the largest upward move within each cycle "
            "from one rising clock edge to the next, averaged over 15 cycles of the power run's input, and the same "
            "run measures the lines. At that frequency a selected unit behind its switch looks like a deselected "
            "one, so the row of selected units adds the difference of the unit run's selected and deselected loads "
            "(`unit_ff_hot`) for each selected unit. What is left over is crossover current, leakage and what the "
            "mean of two operating points misses of a node's capacitance along its swing.\n",
            table(["node", "line", "C, clock low (fF)", "C, decided (fF)", "rise (V)", "code 0 (uW)",
                   f"code {FULL_CODE} (uW)"],
                  [[row["node"], row["line"].replace("vdd_", ""), number(row["reset_ff"]), number(row["decided_ff"]),
                    number(row["rise_v"]), number(row["power_uw"]), number(other["power_uw"])]
                   for row, other in zip(found[0]["nodes"], found[FULL_CODE]["nodes"])])]
    lines = {code: budget.lines(value) for code, value in found.items()}
    out.append(table(["line", "budget, code 0 (uW)", "measured, code 0 (uW)", "left over, code 0 (uW)",
                      f"budget, code {FULL_CODE} (uW)", f"measured, code {FULL_CODE} (uW)",
                      f"left over, code {FULL_CODE} (uW)"],
                     [[line.replace("vdd_", "")] + [number(lines[code][line][key]) for code in (0, FULL_CODE)
                                                    for key in ("budget_uw", "measured_uw", "left_uw")]
                      for line in comparator.SUPPLIES]))
    groups = {code: budget_groups(value) for code, value in found.items()}
    total = {code: sum(value["measured"].values()) for code, value in found.items()}
    order = sorted(groups[FULL_CODE], key=groups[FULL_CODE].get, reverse=True)
    out.append(table(["nodes", "code 0 (uW)", f"code {FULL_CODE} (uW)", f"share of the measured total at code {FULL_CODE}"],
                     [[label, number(groups[0].get(label, 0.0)), number(groups[FULL_CODE][label]),
                       f"{100 * groups[FULL_CODE][label] / total[FULL_CODE]:.0f} %"] for label in order]))
    drains = groups[FULL_CODE]["input drains with their banks"] - groups[0]["input drains with their banks"]
    out.append(f"The input drains with their banks take the largest part. Between code zero and full code they "
               f"differ by {number(drains)} uW, the selected bank's units in place of their off-state load. Every "
               "switched node falls its full swing each cycle, the input drains from a threshold below the supply "
               "to ground before the latch has finished, so a node's share follows its capacitance, and the "
               "trades below only scale capacitances.\n")
    return out


def section_attempts(results, summary):
    attempts = summary["attempts"]
    limits = limits_table()
    names = [line.replace("vdd_", "") for line in comparator.SUPPLIES]
    out = ["## Attempts at the power row\n",
           "Each attempt changes the sizes of the first revised study, which the first row repeats. Each runs the "
           "power deck at ff_hot at codes 0 and 63 (`ATTEMPT_power_ff_hot_code_K`) and the decision deck at ss_cold "
           "at codes 0, 63 and -63 (`ATTEMPT_decision_ss_cold_code_K`), and the chosen attempt's figures are the "
           "study's own runs. The last row puts the routed wiring figure back on the nets inside a stage of the "
           "chosen sizes.\n",
           table(["attempt", "worse code", "power at ff_hot (uW)"] + [f"{name} (uW)" for name in names]
                 + ["slowest decision at ss_cold (ps)", "code", "wrong"],
                 [[attempt, found["worse_code"], number(found["power_uw"])]
                  + [number(found["lines"][line]) for line in comparator.POWER_FIGURES]
                  + [number(found["decision_ps"]), found["slow_code"], int(found["wrong"])]
                  for attempt, found in attempts.items()])]
    out.append(table(["attempt", "sizes changed from the first revised study"],
                     [[attempt, ", ".join(f"{name} {old} to {new}" for name, old, new in found["changes"]) or "none"]
                      for attempt, found in attempts.items()]))
    first, line, stop, chosen, further = (attempts[name] for name in ("first revision", "plate line", STOP_ATTEMPT,
                                                                      CHOSEN_ATTEMPT, "attempt 3"))
    wiring = attempts["local wiring"]
    out.append(f"The plate line row takes the shared plate-reset line and the estimate of wiring inside a stage on "
               f"the first revised sizes, and draws {number(line['power_uw'])} uW. Attempt 1 adds the plan's "
               f"self-timed stop of the preamp to it, a {number(STOP_WIDTH)} um nfet in series with the tail, gated "
               f"by a NOR of the latch outputs. It draws {number(stop['power_uw'])} uW and takes "
               f"{number(stop['decision_ps'])} ps. Attempt 2, the chosen sizes, leaves the stop out and spends the "
               f"decision time on a smaller output stage and latch and a "
               f"{number(summary['sizes'].inner_equalizer_width)} um inner pfet equalizer. It draws "
               f"{number(chosen['power_uw'])} uW and takes {number(chosen['decision_ps'])} ps against the "
               f"{limits['decision']['max']} ps limit. Attempt 3 adds a smaller tail and clock buffer and a shorter "
               f"input pair, and draws {number(further['power_uw'])} uW but takes {number(further['decision_ps'])} ps. "
               f"With the routed wiring figure on every net the chosen sizes draw {number(wiring['power_uw'])} uW, "
               f"so {number(wiring['power_uw'] - chosen['power_uw'])} uW of the "
               f"{number(first['power_uw'] - chosen['power_uw'])} uW saved since the first revision is the "
               "estimate and not the design.\n")
    stop_rows_ = summary["stop"]
    out.append("### Self-timed stop\n")
    out.append(f"The stop runs (`{STOP_ATTEMPT.replace(' ', '_')}_memory_CORNER_code_0` and "
               f"`{STOP_ATTEMPT.replace(' ', '_')}_decision_CORNER_code_0`) check attempt 1 at every corner.\n")
    out.append(table(["corner", "memory (mV)", "decision at code zero (ps)", "wrong"],
                     [[name, number(row["memory_mv"], 2), number(row["decision_ps"]), int(row["wrong"])]
                      for name, row in stop_rows_.items()]))
    runs = results["runs"]
    drain_name, drain_mv = extreme({name: runs[f"preamp_{name}"]["drain_at_trip_mv"] for name in results["corners"]})
    saved = {key: line["lines"][f"vdd_{key}_uw"] - stop["lines"][f"vdd_{key}_uw"] for key in ("preamp", "logic")}
    out.append(f"The input drains have fallen to {number(drain_mv)} mV or less ({drain_name}) by the time the "
               "latch output has risen by a tenth of the supply (the gain runs' `drain_at_trip_mv`), so a stop "
               "saves only the end of their fall and the losing side's fall on dp and dn. Against the plate line "
               f"row at the worse code, the stop changes the preamp line by {number(-saved['preamp'])} uW and the "
               f"logic line by {number(-saved['logic'])} uW, because its series device has to be as wide as the "
               "tail to keep the evaluation current and its gate swings every cycle. The chosen sizes leave it "
               "out.\n")
    groups = budget_groups(runs[f"budget_ff_hot_code_{FULL_CODE}"])
    per_ff = 1e-15 * results["corners"]["ff_hot"]["vdd"] ** 2 / comparator.PERIOD * 1e6
    floor = sum(groups[name] for name in ("input drains with their banks", "outputs with 25 fF each",
                                          "clock buffer outputs, tail, reset and equalizer gates"))
    out.append(f"Every switched node falls most of its swing every cycle, so the floor of this topology at the "
               f"chosen speed is its switched capacitance, about {number(per_ff)} uW a femtofarad of full swing at "
               f"ff_hot. The input drains with their banks take {number(groups['input drains with their banks'])} uW "
               f"at full code, the clock nets "
               f"{number(groups['clock buffer outputs, tail, reset and equalizer gates'])} uW and the outputs "
               f"{number(groups['outputs with 25 fF each'])} uW, {number(floor)} uW together against the "
               f"{number(limits['power']['max'])} uW limit. The coverage target sizes the banks from the whole "
               "preamp's offset, which the stacked pair dominates, and the input pair's width sets both the drains' "
               "capacitance and the speed.\n")
    out.append(power_verdict(attempts, limits["power"]["max"], limits["decision"]["max"]) + "\n")
    return out


RECORDED_ATTEMPTS = {
    "attempt 1": "the self-timed stop of the preamp",
    "attempt 2": "the chosen sizes",
    "attempt 3": "the chosen sizes with a smaller tail and clock buffer and a shorter input pair",
}


def power_verdict(attempts, power_limit, decision_limit):
    """Closing paragraph on the power row from the three attempts that the lock records: out of reach when none
    of them meets the power limit, otherwise the attempt that meets it with its decision time."""
    figures = {}
    for name in RECORDED_ATTEMPTS:
        found = attempts.get(name) or {}
        power, decision = found.get("power_uw"), found.get("decision_ps")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (power, decision)):
            raise SizingError(f"{name} has no power or decision figure")
        figures[name] = (power, decision)

    sentences = []
    for name, description in RECORDED_ATTEMPTS.items():
        power, decision = figures[name]
        over = f", over the {number(decision_limit)} ps decision limit" if decision > decision_limit else ""
        sentences.append(f"{name.capitalize()}, {description}, draws {number(power)} uW at ff_hot and takes "
                         f"{number(decision)} ps at ss_cold{over}.")
    meeting = [name for name, (power, _) in figures.items() if power <= power_limit]
    if meeting:
        best = min(meeting, key=lambda name: figures[name][0])
        slow = figures[best][1] > decision_limit
        verdict = (f"{best.capitalize()} meets the {number(power_limit)} uW power limit at ff_hot, so the power "
                   f"row is within reach of this topology{', though not at that decision time' if slow else ''}.")
        return " ".join([verdict] + sentences)
    lowest = min(figures, key=lambda name: figures[name][0])
    share = 100 * (figures[lowest][0] - power_limit) / power_limit
    verdict = (f"The power row is out of reach in this topology. None of the three attempts that the lock records "
               f"meets the {number(power_limit)} uW limit.")
    closing = (f"{lowest.capitalize()} draws the least and is {number(share, 2)} % over the power limit. The row stays on the pending list, printed "
               "as unmet with its best figure, and the limit stays as it is.")
    return " ".join([verdict] + sentences + [closing])


def section_area(results, summary):
    area = summary["area"]
    sizes = summary["sizes"]
    limits = limits_table()
    return ["## Area\n",
            f"The area is estimated, not drawn. The probe's devices add up to {number(area['width_um'])} um of width, "
            f"and the test cells of the primitives take {AREA_PER_WIDTH_UM:g} um2 per um of width with their taps "
            f"and local wiring. The two banks hold {number(2 * FULL_CODE * sizes.unit_cap)} fF, taken at the "
            f"{BANK_FF_PER_UM2:.4f} fF/um2 of the drawn array. Guard rings and routing are taken as "
            f"{AREA_OVERHEAD:.2f} on top.\n",
            table(["part", "area (um2)"],
                  [["devices", number(area["devices_um2"])], ["capacitor arrays", number(area["capacitors_um2"])],
                   ["with rings and routing", number(area["total_um2"])],
                   ["to the 10000 um2 limit", margin(area["total_um2"], limits["area"]["max"])],
                   ["to the 5000 um2 target", margin(area["total_um2"], AREA_TARGET_UM2)]])]


def section_binding(results, summary):
    limits = limits_table()
    slow_code, slow_value = summary["worst_budget"]
    noisy_name, noisy_value = summary["noisiest"]
    power_name, power_value = extreme({name: found["worse_uw"] for name, found in summary["power"].items()})
    least_name, least_value = summary["least_range"]
    step_name, step_value = summary["largest_step"]
    rows = summary["corner"]
    wrong = sum(row["wrong"] + row["repeated_wrong"] for row in rows.values())
    binding = [
        ["decision", f"{limits['decision']['max']} ps", f"{number(slow_value)} ps at ss_cold, {slow_code}",
         margin(slow_value, limits["decision"]["max"])],
        ["decision_correct", "0", f"{int(wrong)} wrong of the 1 mV decisions at codes 0, 63 and -63", ""],
        ["noise", f"{limits['noise']['max']} uV", f"{number(noisy_value)} uV at {noisy_name}",
         margin(noisy_value, limits["noise"]["max"])],
        ["power", f"{limits['power']['max']} uW", f"{number(power_value)} uW at {power_name}",
         margin(power_value, limits["power"]["max"])],
        ["trim_cover", "0 mV", f"{number(least_value - summary['cover_need_mv'])} mV for a {SIGMA_COVER}-sigma "
         f"sample at {least_name}", margin(least_value, summary["cover_need_mv"], upper=False)],
        residual_row(summary, limits, step_name),
        ["area", f"{limits['area']['max']} um2", f"{number(summary['area']['total_um2'])} um2 estimated",
         margin(summary["area"]["total_um2"], limits["area"]["max"])],
    ]
    return ["## Binding rows\n", table(["row", "limit", "estimate", "margin"], binding),
            "A row with a negative margin is a risk carried into the schematic.\n"]


def residual_row(summary, limits, step_name):
    step = summary["step"]
    count = step["count"] if step["count"] is not None else MAJORITY_REFERENCE
    total = step["count_sum_mv"] if step["count"] is not None else step["reference_sum_mv"]
    return ["residual", f"{limits['residual']['max']} mV", f"{number(total)} mV, the largest step ({step_name}), "
            f"DNL and noise error of a majority of {count}", margin(total, limits["residual"]["max"])]


def section_goals(results, summary):
    rows = summary["corner"]
    ss_cold = goals(rows["ss_cold"])["decision_ps_max"]
    fault = summary["fault"]
    return ["## Targets for later goals\n",
            f"`katrim/sizing_result.toml` holds the chosen sizes, the design targets and, for each corner, goals "
            f"that the probe meets: a decision time {GOAL_DECISION_SHARE:.1f} times the probe's at its slowest "
            f"code, rounded up to 10 ps and never above the limit, and {GOAL_RANGE_SHARE:.2f} of each trim range. "
            "Cutting the MSB switch of one bank halves that bank's range, which the range goal fails at every "
            "corner (DR8).\n",
            f"At ss_cold the decision runs at codes 0, 63 and -63 are the combined deck of the chosen trades with "
            f"the estimated wiring in place (DR26), and their slowest, {number(rows['ss_cold']['worst_decision_ps'])} "
            f"ps, puts the goal at {number(ss_cold)} ps. The latch-tail fault's run (`fault_latch_tail_ss_cold`) "
            f"repeats the decision run at code zero with both latch tail pfets at "
            f"{number(LATCH_TAIL_FAULT.latch_tail_width)} um, and takes " + (
                f"{number(fault)} ps, " if math.isfinite(fault) else "no decision within the evaluation, ")
            + ("so the goal fails it.\n" if fault > ss_cold else "which the goal does not catch.\n"),
            table(["corner", "decision time at most (ps)", "range + at least (mV)", "range - at least (mV)"],
                  [[name] + [number(value) for value in goals(rows[name]).values()] for name in rows])]


SECTIONS = (section_opening, section_design, section_sizes, section_preamp, section_regeneration, section_offset,
            section_noise, section_trim, section_placement, section_decision, section_memory, section_power,
            section_attempts, section_area, section_binding, section_goals)


def report(results, summary):
    out = []
    for section in SECTIONS:
        out += section(results, summary)
    return "\n".join(out)


def goals(row, limit=None):
    """Goals a later bench can hold at one corner: the decision time with a tenth in hand but never above the
    limit, and three quarters of each trim range, which the MSB fault's halved range fails."""
    if limit is None:
        limit = limits_table()["decision"]["max"]
    return {"decision_ps_max": min(math.ceil(GOAL_DECISION_SHARE * row["worst_decision_ps"] / 10) * 10, limit),
            "range_positive_mv_min": GOAL_RANGE_SHARE * row["range_positive_mv"],
            "range_negative_mv_min": GOAL_RANGE_SHARE * row["range_negative_mv"]}


def device_width(netlist):
    """Total drawn width in um of the kit devices of a netlist."""
    total = 0.0
    for line in netlist.splitlines():
        if line.startswith("x") and (comparator.NFET in line or comparator.PFET in line):
            match = re.search(r"\bw=([0-9.eE+-]+)", line)
            if not match:
                raise SizingError(f"device without a width: {line}")
            total += float(match.group(1))
    if total <= 0:
        raise SizingError("the netlist holds no device")
    return total


def area_estimate(sizes):
    """Layout area in um2 from the probe's device width and the two banks' capacitance."""
    width = device_width(comparator.core(sizes, 0))
    devices = AREA_PER_WIDTH_UM * width
    capacitors = 2 * FULL_CODE * sizes.unit_cap / BANK_FF_PER_UM2
    return {"width_um": width, "devices_um2": devices, "capacitors_um2": capacitors,
            "total_um2": (devices + capacitors) * (1 + AREA_OVERHEAD)}


def load_result(path=RESULT):
    """The chosen sizes of the committed sizing result, as the probe comparator's Sizes."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the sizing result {path}: {error}") from error
    known = comparator.Sizes().as_table()
    found = table.get("sizes")
    if not found:
        raise SizingError(f"{path} has no [sizes] table")
    unknown = sorted(set(found) - set(known))
    missing = sorted(set(known) - set(found))
    if unknown or missing:
        raise SizingError(f"{path} sizes do not match the probe: unknown {unknown}, missing {missing}")
    return comparator.Sizes(**{name: type(known[name])(value) for name, value in found.items()})


def result_file(results, summary):
    rows = summary["corner"]
    lines = ["# Written by katrim/sizing.py (make sizing) from the figures in doc/sizing_runs.json. Do not edit by hand.",
             "", "[sizes]"]
    for field, value in summary["sizes"].as_table().items():
        if isinstance(value, str):
            lines.append(f'{field} = "{value}"')
        elif isinstance(value, int):
            lines.append(f"{field} = {value}")
        else:
            lines.append(f"{field} = {value:.6g}")
    lines += ["", "[targets]", f"decision_ps = {DECISION_TARGET_PS:g}", f"noise_uv = {NOISE_TARGET_UV:g}",
              f"power_uw = {POWER_TARGET_UW:g}", f"area_um2 = {AREA_TARGET_UM2:g}", f"step_mv = {summary['step']['target_mv']:g}",
              f"dnl_steps = {DNL_TARGET_STEPS:g}", f"memory_mv = {MEMORY_TARGET_MV:g}",
              f"cover_need_mv = {summary['cover_need_mv']:.4g}"]
    if summary["step"]["count"] is not None:
        lines.append(f"majority_count = {summary['step']['count']}")
    lines += ["", "[estimates]", f"decision_ss_cold_ps = {summary['worst_budget'][1]:.4g}",
              f"offset_sigma_ss_cold_mv = {summary['offset']['ss_cold']['sigma_mv']:.4g}",
              f"least_range_mv = {summary['least_range'][1]:.4g}",
              f"largest_step_mv = {summary['largest_step'][1]:.4g}",
              f"memory_mv = {summary['worst_memory'][1]:.4g}",
              f"power_ff_hot_uw = {summary['power']['ff_hot']['worse_uw']:.4g}",
              f"area_um2 = {summary['area']['total_um2']:.4g}"]
    for name, row in rows.items():
        lines += ["", f"[goals.{name}]"] + [f"{key} = {value:.4g}" for key, value in goals(row).items()]
    for name, row in rows.items():
        lines += ["", f"[corner.{name}]"]
        lines += [f"{key} = {row[key]:.4g}" for key in ("decision_ps", "worst_decision_ps", "noise_uv", "memory_mv", "sensitivity_mv_per_ff",
                                                        "step_positive_mv", "step_negative_mv", "range_positive_mv",
                                                        "range_negative_mv")]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m katrim.sizing", description="Sizing study of the comparator.")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    parser.add_argument("--report-only", action="store_true", help="write the report from the committed figures")
    options = parser.parse_args(arguments)

    if options.report_only:
        results = json.loads(RUNS.read_text())
    else:
        results = study(options.jobs)
        RUNS.write_text(json.dumps(results, indent=1) + "\n")

    summary = summarise(results)
    REPORT.write_text(report(results, summary))
    RESULT.write_text(result_file(results, summary))
    print(f"wrote {REPORT.relative_to(ROOT)} and {RESULT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
