import pathlib

from corners import run

STEP_MV = 0.6
RANGE_MV = 37.8

deck = pathlib.Path(__file__).with_name("trim_gm.spice")
rows = {corner: run(deck, corner) for corner in ("tt", "ss_cold", "ff_hot", "ff_cold")}
reference = rows["tt"]["id_over_gm_mv"]

print(f"{'corner':8} {'tail_ua':>8} {'source_mv':>9} {'id/gm_mv':>9} {'gm/id':>6} {'ratio':>6} {'step_mv':>8} {'range_mv':>9}")
for corner, figures in rows.items():
    ratio = figures["id_over_gm_mv"] / reference
    print(
        f"{corner:8} {figures['tail_ua']:8.1f} {figures['source_mv']:9.0f} {figures['id_over_gm_mv']:9.1f} "
        f"{1e3 / figures['id_over_gm_mv']:6.2f} {ratio:6.3f} {STEP_MV * ratio:8.3f} {RANGE_MV * ratio:9.1f}"
    )
