#-------------------------------------------------------------------------------
# sweep.py              sg13_lv gm/ID and noise tables
#-------------------------------------------------------------------------------
import argparse
import csv
import math
from pathlib import Path

import numpy as np

from coamic import spice
from coamic.noisefile import read_raw, noise_spectrum

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = ("tt", "ss_hot")
LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0)           # um
WIDTH = 10.0                                  # um, every table device
GM_ID_POINTS = (8.0, 12.0, 16.0, 20.0, 24.0)  # S/A, noise points
VGS_STEP = 0.01
BAND = (20.0, 25e3)
NOISE_POINTS_PER_DECADE = 20

TABLES = Path("build") / "tables"
RUNS = Path("build") / "sweep"

DC_FIELDS = ("device", "corner", "l_um", "w_um", "vgs", "vds", "id", "id_per_w",
             "gm", "gm_id", "gds", "gm_gds", "cgg", "ft")
NOISE_FIELDS = ("device", "corner", "l_um", "w_um", "gm_id", "vgs", "id", "freq",
                "s_total", "s_thermal", "s_flicker")


def _instance(device, k):
    return f"n.xm{k}.n{device}"


# ------------------------------------------------------------------------------
# gm/ID sweep
# ------------------------------------------------------------------------------

def dc_deck(device, corner):
    """One gate sweep over devices of every length, each drain on its own source."""
    c = spice.corner(corner)
    vds = c.vdd / 2
    lines = ["Vsup  s  0  {vdd}" if device.endswith("pmos") else "Vsup  s  0  0"]
    if device.endswith("pmos"):
        lines.append("Vg    s  g  0")
    else:
        lines.append("Vg    g  s  0")
    saves = []
    for k, length in enumerate(LENGTHS, start=1):
        if device.endswith("pmos"):
            lines.append(f"Vd{k}  s  d{k}  {vds:g}")
            lines.append(f"XM{k}  d{k}  g  s  s  {device}  w={WIDTH:g}u  l={length:g}u  ng=1")
        else:
            lines.append(f"Vd{k}  d{k}  s  {vds:g}")
            lines.append(f"XM{k}  d{k}  g  s  s  {device}  w={WIDTH:g}u  l={length:g}u  ng=1")
        name = _instance(device, k)
        saves += [f"@{name}[{p}]" for p in ("ids", "gm", "gds", "cgg")]
    body = "\n".join(lines) + f"""
.control
set filetype=ascii
save {' '.join(saves)}
dc Vg 0.05 {c.vdd:g} {VGS_STEP:g}
write dc.raw
.endc
"""
    return spice.deck(f"{device} gm/ID sweep at {corner}", corner, body), vds


def dc_table(device, corner, root=RUNS):
    workdir = Path(root) / f"dc_{device}_{corner}"
    text, vds = dc_deck(device, corner)
    spice.run(text, workdir, "dc", outputs=("dc.raw",))
    plot = read_raw(workdir / "dc.raw")[0]
    vgs = _vector(plot, "v-sweep")
    rows = []
    for k, length in enumerate(LENGTHS, start=1):
        name = _instance(device, k)
        ids, gm, gds, cgg = (np.abs(_vector(plot, f"@{name}[{p}]"))
                             for p in ("ids", "gm", "gds", "cgg"))
        for j in range(len(vgs)):
            if ids[j] < 1e-10 or gm[j] <= 0:
                continue
            rows.append({
                "device": device, "corner": corner, "l_um": length, "w_um": WIDTH,
                "vgs": round(float(vgs[j]), 6), "vds": vds, "id": ids[j],
                "id_per_w": ids[j] / WIDTH, "gm": gm[j], "gm_id": gm[j] / ids[j],
                "gds": gds[j], "gm_gds": gm[j] / max(gds[j], 1e-30), "cgg": cgg[j],
                "ft": gm[j] / (2 * math.pi * cgg[j]) if cgg[j] > 0 else 0.0,
            })
    return rows


def _vector(plot, name):
    # ngspice writes a sweep as v(NAME) and a current parameter as i(NAME)
    for label in (name, f"v({name})", f"i({name})"):
        if label in plot.names:
            return plot[label]
    raise KeyError(f"{plot.name}: no vector {name}")


def vgs_for(rows, length, gm_id):
    """Gate voltage where gm/ID falls to the target, on the falling side of the curve."""
    curve = sorted((r for r in rows if r["l_um"] == length), key=lambda r: r["vgs"])
    peak = max(range(len(curve)), key=lambda j: curve[j]["gm_id"])
    for a, b in zip(curve[peak:], curve[peak + 1:]):
        if a["gm_id"] >= gm_id >= b["gm_id"]:
            t = (a["gm_id"] - gm_id) / (a["gm_id"] - b["gm_id"])
            return a["vgs"] + t * (b["vgs"] - a["vgs"])
    return None


# ------------------------------------------------------------------------------
# Noise sweep
# ------------------------------------------------------------------------------

def fingers(width):
    # Keep each finger at most 10 um wide. A single wide finger leaves the model's
    # width range and gives a different device.
    return max(1, math.ceil(width / 10.0 - 1e-9))


def noise_deck(device, corner, length, vgs, vds):
    """Gate driven by the signal source, drain on a noiseless resistor, so inoise is the
    device's own input-referred density."""
    if device.endswith("pmos"):
        body = f"""Vsup  s   0   {{vdd}}
Vg    s   x   {vgs:.6f}
Vin   x   g   dc 0 ac 1
Vd    s   dd  {vds:g}
Rd    d   dd  10  noisy=0
XM1   d   g   s   s   {device}  w={WIDTH:g}u  l={length:g}u  ng={fingers(WIDTH)}
"""
    else:
        body = f"""Vg    x   0   {vgs:.6f}
Vin   g   x   dc 0 ac 1
Vd    dd  0   {vds:g}
Rd    d   dd  10  noisy=0
XM1   d   g   0   0   {device}  w={WIDTH:g}u  l={length:g}u  ng={fingers(WIDTH)}
"""
    body += f"""
.control
set filetype=ascii
op
let idrain = abs(@n.xm1.n{device}[ids])
echo IDRAIN $&idrain
noise v(d) Vin dec {NOISE_POINTS_PER_DECADE} {BAND[0]:g} {BAND[1]:g} 1
write noise.raw noise1.all
.endc
"""
    return spice.deck(f"{device} noise L={length:g}u at {corner}", corner, body)


def noise_rows(device, corner, length, gm_id, vgs, vds, root=RUNS):
    workdir = Path(root) / f"noise_{device}_{corner}_{length:g}_{gm_id:g}"
    log = spice.run(noise_deck(device, corner, length, vgs, vds), workdir, "noise",
                    outputs=("noise.raw",))
    drain = [float(line.split()[1]) for line in log.splitlines() if line.startswith("IDRAIN")]
    if not drain:
        raise spice.SpiceError(f"{workdir}: drain current not printed")
    plot = noise_spectrum(workdir / "noise.raw")
    freq = plot["frequency"]
    out = plot["onoise_spectrum"]
    total = plot["inoise_spectrum"]
    gain2 = (out / total) ** 2
    flicker = sum(column ** 2 for _, column in plot.matching(
        lambda name: name.startswith("onoise_n.xm1.") and "flicker" in name)) / gain2
    s_total = total ** 2
    rows = []
    for j in range(len(freq)):
        rows.append({
            "device": device, "corner": corner, "l_um": length, "w_um": WIDTH,
            "gm_id": gm_id, "vgs": round(vgs, 6), "id": drain[0], "freq": freq[j],
            "s_total": s_total[j], "s_thermal": max(s_total[j] - flicker[j], 0.0),
            "s_flicker": flicker[j],
        })
    return rows


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def write_csv(path, fields, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: table missing (run python3 -m coamic.sweep)")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: empty table")
    text = ("device", "corner")
    return [{key: (value if key in text else float(value)) for key, value in row.items()}
            for row in rows]


def sweep(device, corner, tables=TABLES, root=RUNS):
    dc = dc_table(device, corner, root)
    write_csv(Path(tables) / f"dc_{device}_{corner}.csv", DC_FIELDS, dc)
    vds = dc[0]["vds"]
    noise = []
    for length in LENGTHS:
        for gm_id in GM_ID_POINTS:
            vgs = vgs_for(dc, length, gm_id)
            if vgs is None:
                continue
            noise += noise_rows(device, corner, length, gm_id, vgs, vds, root)
    write_csv(Path(tables) / f"noise_{device}_{corner}.csv", NOISE_FIELDS, noise)
    return len(dc), len(noise)


def main(argv=None):
    parser = argparse.ArgumentParser(description="sg13_lv gm/ID and noise tables")
    parser.add_argument("--tables", default=str(TABLES))
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--corner", action="append", choices=list(spice.CORNERS))
    args = parser.parse_args(argv)
    for corner in args.corner or CORNERS:
        for device in DEVICES:
            dc_count, noise_count = sweep(device, corner, args.tables, args.runs)
            print(f"{device:14s} {corner:8s} {dc_count:5d} dc rows {noise_count:6d} noise rows")


if __name__ == "__main__":
    main()
