import pathlib
import re
import subprocess
import tempfile

CORNERS = {
    "tt": ("tt", 27, 1.8),
    "ss_cold": ("ss", -40, 1.62),
    "ff_hot": ("ff", 125, 1.98),
    "ff_cold": ("ff", -40, 1.98),
}


def run(deck, corner):
    section, temperature, supply = CORNERS[corner]
    text = pathlib.Path(deck).read_text()
    text = re.sub(r"(?m)^(\.lib \S+) tt$", rf"\1 {section}", text)
    text = re.sub(r"(?m)^\.temp .*$", f".temp {temperature}", text)
    text = re.sub(r"(?m)^\.param supply=.*$", f".param supply={supply}", text)

    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / pathlib.Path(deck).name
        path.write_text(text)
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)

    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck} at {corner}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")

    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise RuntimeError(f"{deck} at {corner} printed no figures\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return figures
