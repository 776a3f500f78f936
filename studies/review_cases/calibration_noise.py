import numpy as np

STEP_MV = 0.6
BITS = 6
OFFSET_MV = 30.0
SAMPLES = 10000
LIMIT_MV = 1.0
SEED = 20240
SIGNOFF_SAMPLES = 40


def decide(residual_mv, noise_mv, votes, rng):
    noise = noise_mv * rng.standard_normal((votes, residual_mv.size))
    return np.count_nonzero(residual_mv + noise > 0, axis=0) > votes // 2


def search(offset_mv, noise_mv, votes, rng):
    positive = decide(offset_mv, noise_mv, votes, rng)
    sign = np.where(positive, 1, -1)
    magnitude = np.zeros(offset_mv.size, dtype=int)

    for bit in reversed(range(BITS)):
        trial = magnitude | (1 << bit)
        residual = offset_mv - sign * trial * STEP_MV
        keep = decide(residual, noise_mv, votes, rng) == positive
        magnitude = np.where(keep, trial, magnitude)

    return offset_mv - sign * magnitude * STEP_MV


rng = np.random.default_rng(SEED)
offsets = rng.uniform(-OFFSET_MV, OFFSET_MV, SAMPLES)

print(f"{'noise_uv':>8} {'votes':>5} {'fail_fraction':>13} {'any_of_40':>9} {'p99_residual_mv':>15} {'max_residual_mv':>15}")
for noise_uv in (0, 350, 500):
    for votes in (1, 5, 9, 15):
        residual = np.abs(search(offsets, noise_uv / 1000, votes, rng))
        fail = np.mean(residual > LIMIT_MV)
        print(
            f"{noise_uv:8d} {votes:5d} {fail:13.4f} {1 - (1 - fail) ** SIGNOFF_SAMPLES:9.3f} "
            f"{np.percentile(residual, 99):15.3f} {residual.max():15.3f}"
        )
