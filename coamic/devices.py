#-------------------------------------------------------------------------------
# devices.py            thermal and flicker coefficients from the tables
#-------------------------------------------------------------------------------
"""Input-referred noise of one device, S(f) = K_T / I_D + K_f / (W L f^EF).

K_T is in V2 A/Hz, K_f in V2 um2 Hz^(EF-1), W and L in um."""
import argparse
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from coamic import sweep

FIT_BAND = (20.0, 22e3)
FIT_FIELDS = ("device", "corner", "l_um", "gm_id", "id_per_w", "k_thermal", "k_flicker",
              "exponent")


class FitError(ValueError):
    """The tables cannot give the coefficient asked for."""


@dataclass(frozen=True)
class Point:
    device: str
    corner: str
    l_um: float
    gm_id: float
    id_per_w: float     # A/um
    k_thermal: float
    k_flicker: float
    exponent: float


# ------------------------------------------------------------------------------
# Fits of one noise point
# ------------------------------------------------------------------------------

def fit_point(rows):
    """K_T, K_f and EF of one (device, corner, L, gm/ID) block of noise rows."""
    freq = np.array([r["freq"] for r in rows])
    band = (freq >= FIT_BAND[0] * (1 - 1e-9)) & (freq <= FIT_BAND[1])
    if band.sum() < 5:
        raise FitError("fewer than five noise points inside the fit band")
    thermal = np.array([r["s_thermal"] for r in rows])[band]
    flicker = np.array([r["s_flicker"] for r in rows])[band]
    if np.any(flicker <= 0):
        raise FitError("flicker part is not positive")
    first = rows[0]
    drain = first["id"]
    k_thermal = float(np.median(thermal)) * drain
    slope, intercept = np.polyfit(np.log(freq[band]), np.log(flicker), 1)
    area = first["w_um"] * first["l_um"]
    return Point(first["device"], first["corner"], first["l_um"], first["gm_id"],
                 drain / first["w_um"], k_thermal, math.exp(intercept) * area, -slope)


def fit_table(rows):
    blocks = {}
    for row in rows:
        blocks.setdefault((row["l_um"], row["gm_id"]), []).append(row)
    return [fit_point(blocks[key]) for key in sorted(blocks)]


# ------------------------------------------------------------------------------
# One device type at one corner
# ------------------------------------------------------------------------------

class Device:
    """Fits and the gm/ID curves of one device type at one corner."""

    def __init__(self, device, corner, tables=sweep.TABLES):
        tables = Path(tables)
        self.device, self.corner = device, corner
        self.points = fit_table(sweep.read_csv(tables / f"noise_{device}_{corner}.csv"))
        self.dc = sweep.read_csv(tables / f"dc_{device}_{corner}.csv")
        self.lengths = sorted({p.l_um for p in self.points})

    def _interpolate(self, field, gm_id, l_um):
        # Linear in gm/ID at each swept L, then linear in log L.
        values = []
        for length in self.lengths:
            line = sorted((p for p in self.points if p.l_um == length), key=lambda p: p.gm_id)
            x = [p.gm_id for p in line]
            if not x[0] - 1e-9 <= gm_id <= x[-1] + 1e-9:
                raise FitError(f"{self.device} {self.corner}: gm/ID {gm_id:g} outside "
                               f"{x[0]:g}..{x[-1]:g} at L={length:g} um")
            values.append(float(np.interp(gm_id, x, [getattr(p, field) for p in line])))
        logs = np.log(self.lengths)
        where = math.log(min(max(l_um, self.lengths[0]), self.lengths[-1]))
        return float(np.interp(where, logs, values))

    def k_thermal(self, gm_id, l_um):
        return self._interpolate("k_thermal", gm_id, l_um)

    def k_flicker(self, gm_id, l_um):
        return self._interpolate("k_flicker", gm_id, l_um)

    def exponent(self, gm_id, l_um):
        return self._interpolate("exponent", gm_id, l_um)

    def _curve(self, l_um):
        # gm/ID against ID/W in weak and moderate inversion, at the nearest swept L
        # scaled by L, since ID/W goes as 1/L there.
        nearest = min(self.lengths, key=lambda length: abs(math.log(length / l_um)))
        rows = sorted((r for r in self.dc if r["l_um"] == nearest), key=lambda r: r["vgs"])
        peak = max(range(len(rows)), key=lambda j: rows[j]["gm_id"])
        rows = rows[peak:]
        density = np.array([r["id_per_w"] for r in rows]) * nearest / l_um
        return density, np.array([r["gm_id"] for r in rows])

    def id_per_w(self, gm_id, l_um):
        """Current density (A/um) that gives gm/ID at length L."""
        density, gm_id_curve = self._curve(l_um)
        if not gm_id_curve[-1] <= gm_id <= gm_id_curve[0]:
            raise FitError(f"{self.device} {self.corner}: gm/ID {gm_id:g} not reached")
        return float(np.exp(np.interp(-gm_id, -gm_id_curve, np.log(density))))

    def gm_id(self, id_per_w, l_um):
        """gm/ID at a current density (A/um) and length L."""
        density, gm_id_curve = self._curve(l_um)
        return float(np.interp(math.log(id_per_w), np.log(density), gm_id_curve))

    def thermal_psd(self, drain, gm_id, l_um):
        return self.k_thermal(gm_id, l_um) / drain

    def flicker_power(self, area, gm_id, l_um, band=FIT_BAND):
        """Flicker power (V2) of one device of gate area (um2) over the band."""
        k = self.k_flicker(gm_id, l_um)
        return k / area * band_integral(self.exponent(gm_id, l_um), band)


def band_integral(exponent, band=FIT_BAND):
    """Integral of f^-EF over the band."""
    low, high = band
    if abs(exponent - 1.0) < 1e-9:
        return math.log(high / low)
    return (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)


def fits(tables=sweep.TABLES):
    """Every fitted point of every device and corner in the tables."""
    points = []
    for corner in sweep.CORNERS:
        for device in sweep.DEVICES:
            points += Device(device, corner, tables).points
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise coefficients of sg13_lv")
    parser.add_argument("--tables", default=str(sweep.TABLES))
    args = parser.parse_args(argv)
    points = fits(args.tables)
    sweep.write_csv(Path(args.tables) / "fits.csv", FIT_FIELDS,
                    [p.__dict__ for p in points])
    print(f"{'device':14s} {'corner':7s} {'L um':>5s} {'gm/ID':>6s} {'ID/W uA/um':>11s} "
          f"{'K_T V2A/Hz':>11s} {'K_f V2um2':>10s} {'EF':>6s}")
    for p in points:
        print(f"{p.device:14s} {p.corner:7s} {p.l_um:5g} {p.gm_id:6g} {p.id_per_w * 1e6:11.4g} "
              f"{p.k_thermal:11.3e} {p.k_flicker:10.3e} {p.exponent:6.3f}")


if __name__ == "__main__":
    main()
