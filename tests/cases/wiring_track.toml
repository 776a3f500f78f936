kind = "analog"
kit = "sky130"

[library]
cells = ["wiring_track"]
layout = "build/wiring/{cell}.gds"
schematic = "tests/cases/{cell}.spice"
