import os
import pathlib
import re
import subprocess
import sys
import tempfile

CORNERS = {
    "tt": ("tt", 27, 1.8),
    "ss_cold": ("ss", -40, 1.62),
    "ff_hot": ("ff", 125, 1.98),
    "ff_cold": ("ff", -40, 1.98),
}


def fill_kit_path(deck, text):
    # ngspice reads $PDK_ROOT in a .lib line literally, so the runner puts the folder in itself.
    root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    text = re.sub(r"(?m)^\.lib \$PDK_ROOT/", lambda match: f".lib {root}/", text)

    for library in re.findall(r"(?m)^\.lib (\S+)", text):
        if not pathlib.Path(library).is_file():
            raise FileNotFoundError(f"{deck}: kit library {library} not found, set PDK_ROOT to the folder that holds sky130A")
    return text


def run(deck, corner=None):
    label = corner or "the deck's own corner"
    text = fill_kit_path(deck, pathlib.Path(deck).read_text())

    if corner:
        section, temperature, supply = CORNERS[corner]
        text = re.sub(r"(?m)^(\.lib \S+) \w+$", rf"\1 {section}", text)
        text = re.sub(r"(?m)^\.temp .*$", f".temp {temperature}", text)
        text = re.sub(r"(?m)^\.param supply=.*$", f".param supply={supply}", text)

    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / pathlib.Path(deck).name
        path.write_text(text)
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)

    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck} at {label}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")

    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise RuntimeError(f"{deck} at {label} printed no figures\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return figures


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3) or (len(sys.argv) == 3 and sys.argv[2] not in CORNERS):
        sys.exit(f"usage: corners.py DECK [{'|'.join(CORNERS)}]")

    try:
        figures = run(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else None)
    except (FileNotFoundError, RuntimeError) as error:
        sys.exit(str(error))

    for name, value in figures.items():
        print(f"{name} = {value:g}")
