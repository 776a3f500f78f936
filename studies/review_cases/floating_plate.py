import pathlib

from corners import run

CYCLES = (1, 10, 50, 200, 500, 1000, 2000)
LOAD_PER_MV_AF = 50

deck = pathlib.Path(__file__).with_name("floating_plate.spice")
for corner in ("tt", "ff_hot"):
    figures = run(deck, corner)
    print(corner)
    print(f"{'cycle':>6} {'plate_start_mv':>15} {'plate_low_mv':>13} {'charge_fall_ac':>15} {'load_fall_af':>13} {'load_evaluate_af':>17}")
    for cycle in CYCLES:
        print(
            f"{cycle:6d} {figures[f'plate_start_mv_{cycle}']:15.2f} {figures[f'plate_low_mv_{cycle}']:13.2f} "
            f"{figures[f'charge_fall_ac_{cycle}']:15.2f} {figures[f'load_fall_af_{cycle}']:13.3f} "
            f"{figures[f'load_evaluate_af_{cycle}']:17.3f}"
        )
    for last in (200, 2000):
        drift = figures[f"load_evaluate_af_{last}"] - figures["load_evaluate_af_1"]
        print(
            f"drift to cycle {last}: {drift:.3f} aF per unit, {63 * drift:.1f} aF over 63 units, "
            f"{63 * drift / LOAD_PER_MV_AF:.2f} mV at the plan's 0.05 fF per mV"
        )
