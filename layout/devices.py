# KOKUM core devices

import re
import sys

import pya

script = globals().get("script", "layout/kokum_core.tcl")
output = globals().get("output", "build/layout/kokum_devices.gds")

# Read the device table of the layout script
pattern = re.compile(r"^\s*set\s+device\((\w+)\)\s+\{([^}]*)\}")
devices = []
with open(script) as source:
    for line in source:
        match = pattern.match(line)
        if match:
            words = match.group(2).split()
            params = dict(zip(words[1::2], words[2::2]))
            devices.append((match.group(1), words[0], params))
if not devices:
    sys.exit(f"devices: no device table in {script}")

# Add every MOS device and resistor of the DAC's schematic, which the layout follows
models = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rhigh": "rhigh", "npn13G2": "npn13G2"}
netlist = globals().get("netlist", "build/netlist/kokum_core.spice")
inside = False
with open(netlist) as source:
    for line in source:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "kokum_dac"
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "xX":
            model = next((word for word in words if word in models), None)
            if model is None:
                continue
            params = dict(word.split("=", 1) for word in words if "=" in word)
            keep = {key: params[key] for key in ("w", "l", "ng", "Nx") if key in params}
            for key in ("w", "l") if "w" in keep else ():
                value = keep[key].replace("e-6", "u")
                keep[key] = value if value.endswith("u") else value + "u"
            devices.append(("dac_" + words[0].lower(), models[model], keep))

layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    sys.exit("devices: library SG13_dev not found (is KLAYOUT_PATH set?)")

# Draw each PCell alone, since the kit's PCells misbehave when run together
for name, pcell, params in devices:
    values = {key: (int(value) if value.isdigit() else value) for key, value in params.items()}
    variant = layout.create_cell(pcell, "SG13_dev", values)
    if variant is None:
        sys.exit(f"devices: no PCell {pcell} for {name}")
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    cell.flatten(True)
    print(f"devices: {name} = {pcell} {params} bbox {cell.dbbox()}")

# Keep only the flat copies
for cell in list(layout.each_cell()):
    if cell.name not in {name for name, _, _ in devices}:
        layout.delete_cell(cell.cell_index())

layout.write(output)
print(f"devices: wrote {len(devices)} cells to {output}")
