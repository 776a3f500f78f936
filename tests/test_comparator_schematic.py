import re
from pathlib import Path

import pytest

from katrim.prelayout import joined
from katrim.probes.comparator import BITS, Sizes, core, reset_fingers

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build" / "schematic" / "comparator.spice"
PORTS = ["vdd", "vss", "clk", "inp", "inn"] + [f"trim[{bit}]" for bit in range(5, -1, -1)] + ["trim_sign", "outp", "outn"]

# The input pair is four fingers of 6 um in the common-centroid generator's ABBA over BAAB rows, where the sizing
# study took six of 4 um, which two rows cannot hold at equal mean positions.
FINGERS = {"input_p": 4, "input_n": 4}
SUPPLIES = {"vdd_clock", "vdd_preamp", "vdd_latch", "vdd_logic", "vdd_plate", "vdd_output"}
RENAMED = {"pulse_nand_mid": "pulse_nand_middle"}


def subcircuits(text):
    found = {}
    name = None
    for line in joined(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1]
            found[name] = {"ports": words[2:], "lines": []}
        elif words and words[0].lower() == ".ends":
            name = None
        elif name and words and not line.startswith("*"):
            found[name]["lines"].append(line)
    return found


def devices(lines, prefix):
    """Kit devices of a subcircuit by name without prefix: model, terminals and sizes."""
    found = {}
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith(prefix) or len(words) < 6 or "sky130_fd_pr__" not in words[5]:
            continue
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        values = {key.lower(): value for key, value in values.items()}
        found[words[0][len(prefix):].lower()] = {
            "model": words[5], "drain": words[1], "gate": words[2], "source": words[3], "body": words[4],
            "w": float(values["w"]), "l": float(values["l"]), "nf": int(values.get("nf", 1)),
            "m": int(values.get("m", 1)),
        }
    return found


@pytest.fixture(scope="module")
def schematic():
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC} is missing, run make netlists first")
    return subcircuits(SCHEMATIC.read_text())


def test_the_top_has_the_pins_of_the_plan(schematic):
    assert schematic["comparator"]["ports"] == PORTS


def test_every_stage_is_a_subcircuit(schematic):
    for stage in ("clock_buffer", "preamp", "latch", "sr_latch", "trim_decode", "trim_bank", "inverter", "nand2"):
        assert stage in schematic, stage


def test_devices_match_the_sizing_study(schematic):
    drawn = {}
    for stage in ("clock_buffer", "preamp", "latch", "sr_latch"):
        drawn.update(devices(schematic[stage]["lines"], "xm"))
    probe = devices(joined(core(Sizes())), "x")
    compared = 0
    for name, device in probe.items():
        if name.startswith(("plate_nand_", "switch_")):
            continue
        assert name in drawn, f"{name} is not in the schematic"
        mine = drawn[name]
        local = {key: "vdd" if value in SUPPLIES else RENAMED.get(value, value) for key, value in device.items()}
        assert mine["model"] == local["model"], name
        assert mine["gate"] == local["gate"], name
        assert {mine["drain"], mine["source"]} == {local["drain"], local["source"]}, name
        assert mine["body"] == local["body"], name
        assert (mine["w"], mine["l"]) == (local["w"], local["l"]), name
        assert mine["nf"] == FINGERS.get(name, local["nf"]), name
        compared += 1
    assert compared == len(drawn) == 52


def test_each_bit_has_its_fingers_and_reset_fingers(schematic):
    arrays = [name for name in schematic if name.startswith("caparray_")]
    assert len(arrays) == 1
    switches = devices(schematic[arrays[0]]["lines"], "xm")
    sizes = Sizes()
    for bit in range(BITS):
        reset = switches[f"r{bit}"]
        assert (reset["gate"], reset["drain"], reset["m"]) == (f"reset{bit}", f"plate{bit}", reset_fingers(sizes, bit))
        assert (reset["w"], reset["l"]) == (sizes.switch_width, sizes.switch_length)
        main = switches.get(f"s{bit}")
        rest = 2 ** bit - reset_fingers(sizes, bit)
        assert (main["m"] if main else 0) == rest, bit
        if main:
            assert (main["gate"], main["drain"], main["w"]) == (f"gate{bit}", f"plate{bit}", sizes.switch_width)


def test_bits_from_the_line_take_the_plate_pulse(schematic):
    banks = [line.split() for line in schematic["comparator"]["lines"] if line.startswith("xbank_")]
    assert len(banks) == 2
    ports = schematic["trim_bank"]["ports"]
    for words in banks:
        side = words[0][-1]
        nets = dict(zip(ports, words[1:-1]))
        assert nets["top"] == f"drain_{side}"
        for bit in range(BITS):
            expected = "plate_pulse" if bit >= Sizes().line_from_bit else f"reset_{side}{bit}"
            assert nets[f"reset{bit}"] == expected
        assert all(nets[f"gate{bit}"] == f"select_{side}{bit}" for bit in range(1, BITS))


def test_the_side_is_decoded_before_the_banks(schematic):
    lines = [line.split() for line in schematic["trim_decode"]["lines"]]
    gates = {words[0]: words[1:] for words in lines}
    for bit in range(BITS):
        assert gates[f"xselect_p{bit}"][:2] == [f"trim[{bit}]", "trim_sign"]
        assert gates[f"xselect_n{bit}"][:2] == [f"trim[{bit}]", "sign_bar"]
        if bit < Sizes().line_from_bit:
            for side in "pn":
                assert gates[f"xreset_{side}{bit}"][:2] == [f"select_{side}{bit}_bar", "pulse_bar"]
    assert gates["xsign"][0] == "trim_sign" and gates["xsign"][-2] == "sign_bar"


def test_the_latch_tail_devices_are_named(schematic):
    latch = devices(schematic["latch"]["lines"], "xm")
    for side in "pn":
        tail = latch[f"latch_tail_{side}"]
        assert tail["gate"] == f"d{side}" and tail["model"].endswith("pfet_01v8")
        assert re.fullmatch(rf"XMlatch_tail_{side}", next(line.split()[0] for line in schematic["latch"]["lines"]
                                                          if line.split()[0].lower() == f"xmlatch_tail_{side}"))
