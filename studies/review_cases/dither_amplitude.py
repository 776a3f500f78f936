FULL_SCALE_MV = 200.0
DITHER_RATIO = 2.0
CODES = 63
TRIM_CODE = 25

needed_mv = DITHER_RATIO * FULL_SCALE_MV
print(f"dither amplitude for {DITHER_RATIO:.0f}:1 at {FULL_SCALE_MV:.0f} mV full scale = {needed_mv:.0f} mV")
print(f"step that {CODES} codes per sign need for it = {needed_mv / CODES:.2f} mV")
print()

print(f"{'step_mv':>7} {'range_mv':>8} {'ratio':>6} {'left_signed_mv':>14} {'ratio':>6} {'left_one_sign_mv':>16} {'ratio':>6}")
for step_mv in (0.6, 1.0):
    full_mv = CODES * step_mv
    signed_mv = (CODES - TRIM_CODE) * step_mv
    one_sign_mv = min(TRIM_CODE, CODES - TRIM_CODE) * step_mv
    print(
        f"{step_mv:7.1f} {full_mv:8.1f} {full_mv / FULL_SCALE_MV:6.3f} "
        f"{signed_mv:14.1f} {signed_mv / FULL_SCALE_MV:6.3f} "
        f"{one_sign_mv:16.1f} {one_sign_mv / FULL_SCALE_MV:6.3f}"
    )
