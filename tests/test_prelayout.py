import pytest

from katrim.prelayout import NetlistError, main, merged, replace

SCHEMATIC = """* schematic
.subckt top a b vss
xarray a b plate vss array
.ends
.subckt array top plate gate
+ vss
XMS plate gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=3
.ends
"""

EXTRACTED = """* array, extracted by Magic
.subckt array top plate gate vss
X0 plate gate vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
C0 top plate 7.7e-16
.ends array
"""


def test_the_array_takes_the_extracted_body():
    netlist = replace(SCHEMATIC, EXTRACTED, "array")
    assert "C0 top plate 7.7e-16" in netlist
    assert "XMS plate gate" not in netlist
    assert ".subckt top a b vss\nxarray a b plate vss array\n.ends" in netlist
    assert netlist.count(".subckt array top plate gate vss") == 1


def test_ports_in_another_order_fail():
    swapped = EXTRACTED.replace(".subckt array top plate gate vss", ".subckt array top gate plate vss")
    with pytest.raises(NetlistError, match="ports"):
        replace(SCHEMATIC, swapped, "array")


def test_a_missing_or_doubled_subcircuit_fails():
    with pytest.raises(NetlistError, match="no subcircuit array"):
        replace(SCHEMATIC, EXTRACTED.replace("array", "other"), "array")
    with pytest.raises(NetlistError, match="defined 2 times"):
        replace(SCHEMATIC + SCHEMATIC.split("* schematic\n")[1], EXTRACTED, "array")


def test_a_subcircuit_without_its_end_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        replace(SCHEMATIC, EXTRACTED.replace(".ends array\n", ""), "array")


def test_the_command_fails_on_a_missing_file(tmp_path, capsys):
    schematic = tmp_path / "comparator.spice"
    schematic.write_text(SCHEMATIC)
    assert main([str(schematic), str(tmp_path / "array.spice"), str(tmp_path / "out.spice")]) == 1
    assert "not written" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


FINGERS = """.subckt array top plate gate reset vss
X0 plate gate vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 plate reset vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 plate gate vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X3 plate gate vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.84 l=0.15
X4 plate gate vss vss sky130_fd_pr__nfet_01v8 l=0.15 ps=1.42 as=0.1218 pd=1.42 ad=0.1218 w=0.42
C0 top plate 7.7e-16
C1 top plate 7.7e-16
.ends
"""


def test_identical_fingers_merge_into_one_device_with_m():
    lines = merged(FINGERS.splitlines()[1:-1])
    devices = [line for line in lines if line.startswith("X")]
    assert devices[0].startswith("X0 plate gate vss vss") and devices[0].endswith(" m=3")
    assert devices[1].startswith("X1 plate reset") and "m=" not in devices[1]
    assert "w=0.84" in devices[2] and "m=" not in devices[2]
    assert len(devices) == 3
    assert [line for line in lines if line.startswith("C")] == ["C0 top plate 7.7e-16", "C1 top plate 7.7e-16"]


def test_a_device_that_already_has_a_multiplier_is_kept_apart():
    body = ["X0 a g s b model w=1 l=0.15 m=2", "X1 a g s b model w=1 l=0.15 m=2", "X2 a g s b model w=1 l=0.15"]
    assert merged(body) == body


def test_the_pre_layout_netlist_carries_the_merged_fingers():
    schematic = SCHEMATIC.replace(".subckt array top plate gate\n+ vss", ".subckt array top plate gate reset vss")
    netlist = replace(schematic, FINGERS, "array")
    assert "X0 plate gate vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15 m=3" \
        in netlist
    assert netlist.count("C0 top plate 7.7e-16") == 1
