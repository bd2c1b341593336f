#-------------------------------------------------------------------------------
# fingers.py            drawn core's netlist with parallel fingers joined
#-------------------------------------------------------------------------------
"""Join the parallel MOS fingers of an extracted netlist into multi-finger devices.

Magic writes every finger of the drawn core as a device of its own, so pre_ota's input pair
alone is 1000 PSP instances. Each operating point of a chain with that netlist took five times
as long as with the schematic, and the fingers left a small residual in the THD runs
(doc/design_failures.rst, 9.1). Fingers with the same model, gate, bulk, length and finger
width whose source and drain join the same two nets are one device: its width and finger count
are the sums. Every other line, the parasitic capacitors among them, is kept as it is.

The kit's device subcircuit passes the finger count to the model only when it computes the
junctions itself, and treats a device with junction areas given as a single finger, whose gate
resistance is then that of one finger as wide as all of them together. A joined device
therefore leaves its junctions to the kit's formula for its finger count, with the source on the
net that holds the outer diffusions, and the join fails where that formula's junction area is
more than 5 % from the sum that Magic extracted. A lone finger keeps its line as it is.

`python3 -m coamic.fingers SOURCE_FOLDER TARGET_FOLDER CELL ...` writes TARGET/CELL.spice from
SOURCE/CELL.spice for each cell."""

import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg]?)$", re.IGNORECASE)
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")

# The kit's junction formula (sg13_lv_nmos and sg13_lv_pmos in sg13g2_moslv_mod.lib)
END_UM       = 0.34
SHARED_UM    = 0.38
WIDTH_MIN_UM = 0.15
JUNCTION_TOLERANCE = 0.05


class NetlistError(ValueError):
    """The extracted netlist cannot be read."""


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def logical_lines(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def mos(line):
    """(name, drain, gate, source, bulk, model, parameters) of a kit MOS instance, else None."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "Xx" or not MOS.match(fields[5]):
        return None
    parameters = {}
    for field in fields[6:]:
        key, sep, text = field.partition("=")
        if not sep:
            raise NetlistError(f"unparsed field {field!r} in: {line}")
        parameters[key.lower()] = text
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in parameters:
            raise NetlistError(f"no {key} in: {line}")
    return (*fields[:6], parameters)


def kit_junctions(width, fingers):
    """Source and drain junction areas (m2) that the kit computes for a device."""
    finger = max(width / fingers * 1e6, WIDTH_MIN_UM)
    if fingers % 2:
        area = finger * (END_UM + (fingers - 1) / 2 * SHARED_UM)
        return area * 1e-12, area * 1e-12
    source = finger * (2 * END_UM + max(0, (fingers - 2) / 2) * SHARED_UM)
    drain = finger * SHARED_UM / 2 * fingers
    return source * 1e-12, drain * 1e-12


def joined_line(key, joined):
    """One instance for the fingers of a device, its junctions left to the kit."""
    model, gate, bulk, nets, _, others = key
    # The outer diffusions, which the kit counts as the source, hold the larger area.
    drain, source = sorted(nets, key=lambda net: joined["area"].get(net, 0.0))
    extracted = sum(joined["area"].values())
    formula = sum(kit_junctions(joined["w"], joined["ng"]))
    if abs(formula / extracted - 1) > JUNCTION_TOLERANCE:
        raise NetlistError(f"{joined['name']}: {joined['ng']} fingers with {extracted:.3g} m2 of "
                           f"junction drawn against {formula:.3g} m2 in the kit's formula")
    return " ".join([joined["name"], drain, gate, source, bulk, model, f"w={joined['w']:.6g}",
                     f"ng={joined['ng']}"] + [f"{name}={text}" for name, text in others])


def join(text):
    """The netlist with parallel fingers joined, and the device counts before and after."""
    output, devices, found = [], {}, 0
    for line in logical_lines(text):
        device = mos(line)
        if device is None:
            output.append(line)
            continue
        found += 1
        name, drain, gate, source, bulk, model, parameters = device
        fingers = int(round(value(parameters.get("ng", "1"))))
        width = value(parameters["w"])
        others = tuple(sorted((key, text) for key, text in parameters.items() if key not in SUMMED))
        key = (model.lower(), gate, bulk, tuple(sorted((drain, source))),
               round(width / fingers * 1e9), others)
        if key not in devices:
            devices[key] = {"name": name, "line": line, "count": 0, "w": 0.0, "ng": 0, "area": {}}
            output.append(key)
        joined = devices[key]
        joined["count"] += 1
        joined["w"] += width
        joined["ng"] += fingers
        for net, area in ((drain, "ad"), (source, "as")):
            joined["area"][net] = joined["area"].get(net, 0.0) + value(parameters[area])
    if not found:
        raise NetlistError("no kit MOS device in the netlist")

    lines = []
    for item in output:
        if isinstance(item, str):
            lines.append(item)
            continue
        joined = devices[item]
        if joined["count"] == 1:
            lines.append(joined["line"])
            continue
        lines.append(joined_line(item, joined))
    return "\n".join(lines) + "\n", found, len(devices)


def main(argv):
    if len(argv) < 4:
        print("usage: python3 -m coamic.fingers SOURCE_FOLDER TARGET_FOLDER CELL ...", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    target.mkdir(parents=True, exist_ok=True)
    for cell in argv[3:]:
        path = source / f"{cell}.spice"
        try:
            text, before, after = join(path.read_text())
        except (OSError, NetlistError) as error:
            print(f"error: {path}: {error}", file=sys.stderr)
            return 1
        (target / f"{cell}.spice").write_text(text)
        print(f"{cell}: {before} MOS fingers joined into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
