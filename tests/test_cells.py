#-------------------------------------------------------------------------------
# test_cells.py         generated cells and string tap tables
#-------------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

CELLS = Path(__file__).parent.parent / "cells"


def load_generator(name):
    spec = importlib.util.spec_from_file_location(name, CELLS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_pga_fb_matches_its_generator():
    generator = load_generator("pga_fb")
    assert (CELLS / "pga_fb.spice").read_text() == generator.netlist()


def string_taps(path, first):
    """Unit count from the first node to each tap node of a resistor string."""
    position = {first: 0}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) > 4 and fields[4] == "rppd" and fields[1] in position:
            position[fields[2]] = position[fields[1]] + 1
    return position


def test_pga_string_taps():
    position = string_taps(CELLS / "pga_fb.spice", "IN")
    assert position["OUT"] == 404
    assert [position[f"T{code}"] for code in range(8)] == [202, 167, 135, 106, 81, 61, 45, 33]


def test_preamp_string_taps():
    position = string_taps(CELLS / "pre_fb.spice", "RET")
    assert position["OUT"] == 60
    assert position["tap6"] == 6 and position["tap19"] == 19


def test_no_multiplier_on_project_subcircuits():
    names = {path.stem for path in CELLS.glob("*.spice")}
    for path in CELLS.glob("*.spice"):
        for line in path.read_text().splitlines():
            fields = line.split()
            if fields and fields[0][0] in "xX" and any(field in names for field in fields):
                assert not re.search(r"\bm\s*=", line), f"{path.name}: {line}"
