import subprocess
from pathlib import Path

import pytest

from katrim.cells import TEST_CELLS
from katrim.checks import capacitor_ratio, guard_ring_rule

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "build" / "layout"
BANKS = [name for name, cell in TEST_CELLS.items() if type(cell).__name__ == "FingerCapArray"]


@pytest.fixture(scope="module")
def extracted():
    for name in BANKS:
        if not (LAYOUT / f"{name}.gds").is_file():
            pytest.fail(f"no layout of {name}; run make layouts first")
    subprocess.run(["signoff", "extract", "signoff/comparator.toml", *BANKS], cwd=ROOT, check=True,
                   capture_output=True, stdin=subprocess.DEVNULL)
    return {name: ROOT / "build" / "extracted" / f"{name}.spice" for name in BANKS}


@pytest.mark.parametrize("name", sorted(TEST_CELLS))
def test_every_cell_keeps_its_devices_inside_their_rings(name):
    groups = guard_ring_rule.load_groups(LAYOUT / f"{name}.groups.toml")
    result = guard_ring_rule.check(LAYOUT / f"{name}.gds", groups)
    assert result.passed, "\n".join(result.lines)


def test_there_are_three_banks():
    assert len(BANKS) == 3


@pytest.mark.parametrize("name", BANKS)
def test_bank_ratios_hold(name, extracted):
    result = capacitor_ratio.check(extracted[name])
    assert result.passed, result.failures


@pytest.mark.parametrize("name", BANKS)
def test_extracted_unit_agrees_with_the_hand_estimate(name, extracted):
    result = capacitor_ratio.check(extracted[name])
    assert result.unit == pytest.approx(TEST_CELLS[name].unit_estimate_ff() * 1e-15, rel=0.05)
