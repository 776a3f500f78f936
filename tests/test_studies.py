import importlib.util
from pathlib import Path

import pytest

STUDIES = Path(__file__).resolve().parents[1] / "studies" / "review_cases"
SPEC = importlib.util.spec_from_file_location("corners", STUDIES / "corners.py")
corners = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(corners)
fill_kit_path = corners.fill_kit_path

DECK = ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n"


def test_kit_path_comes_from_pdk_root(tmp_path, monkeypatch):
    library = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* stand-in library\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert fill_kit_path("deck.spice", DECK).splitlines()[0] == f".lib {library} tt"


def test_missing_kit_stops_the_runner(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError, match="nokit/sky130A/libs.tech/combined/sky130.lib.spice not found"):
        fill_kit_path("deck.spice", DECK)


def test_every_study_deck_names_the_kit_through_pdk_root():
    decks = sorted(STUDIES.glob("*.spice"))
    assert decks
    for deck in decks:
        libraries = [line for line in deck.read_text().splitlines() if line.startswith(".lib ")]
        assert libraries and all(line.startswith(".lib $PDK_ROOT/") for line in libraries), deck.name
