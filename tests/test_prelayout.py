import pytest

from katrim.prelayout import NetlistError, main, replace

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
