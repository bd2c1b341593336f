#-------------------------------------------------------------------------------
# allocate.py           input-pair currents and areas from the budget
#-------------------------------------------------------------------------------
import argparse
import math
from dataclasses import dataclass, replace

from coamic import budget, sweep
from coamic.devices import Device, band_integral
from coamic.measure import dbv

PMOS = "sg13_lv_pmos"
NMOS = "sg13_lv_nmos"
STAGES = ("pre_ota", "pga_ota", "out_ota")

# One gate of a pair with its drains at AC ground presents 0.56 of its Cgg, because the
# common source follows about half of the input (ngspice .ac on the pga_ota pair).
INPUT_CAP_FRACTION = 0.56
CHECK_CORNER = "ss_hot"


@dataclass(frozen=True)
class Stage:
    name: str
    supply: float            # A, the whole op-amp in the current plan
    gm_id: float             # input pair at tt
    load_gm_id: float        # NMOS mirror load
    load_area: float         # load gate area over input gate area
    drain: float = 0.0       # A per input device when fixed by the plan, else 0
    area_weight: float = 1.0
    input_cap: float = 0.0   # F, most gate capacitance allowed on the inverting input


# pre_ota gives 250 uA of its 400 uA to the pair tail. The load mirror runs at low
# gm/ID with half the input area, so it adds little of either noise.
PLAN = {
    "pre_ota": Stage("pre_ota", 400e-6, 24.0, 10.0, 0.5, drain=125e-6),
    "pga_ota": Stage("pga_ota", 320e-6, 20.0, 10.0, 1.0, input_cap=0.7e-12),
    "out_ota": Stage("out_ota", 250e-6, 20.0, 10.0, 1.0),
}


@dataclass
class Result:
    stage: Stage
    thermal_share: float
    flicker_share: float
    drain: float
    area: float
    width: float
    length: float
    gate_cap: float
    noise: dict              # corner: (thermal, flicker) at the chain input, V2


# ------------------------------------------------------------------------------
# Per-stage coefficients
# ------------------------------------------------------------------------------

class Kit:
    def __init__(self, tables=sweep.TABLES):
        self.devices = {(d, c): Device(d, c, tables)
                        for d in (PMOS, NMOS) for c in ("tt", CHECK_CORNER)}

    def __call__(self, device, corner):
        return self.devices[(device, corner)]


def thermal_k(kit, stage, corner, gm_id, load_gm_id, length):
    """Own input-referred thermal PSD times I_D of the pair and its load (V2 A/Hz)."""
    pmos, nmos = kit(PMOS, corner), kit(NMOS, corner)
    k_in = pmos.k_thermal(gm_id, length)
    k_load = nmos.k_thermal(load_gm_id, length)
    return 2.0 * (k_in + k_load * (load_gm_id / gm_id) ** 2)


def flicker_k(kit, stage, corner, gm_id, load_gm_id, length, band=budget.BAND):
    """Own input-referred flicker power times the input device area (V2 um2)."""
    pmos, nmos = kit(PMOS, corner), kit(NMOS, corner)
    k_in = pmos.k_flicker(gm_id, length) * band_integral(pmos.exponent(gm_id, length), band)
    k_load = nmos.k_flicker(load_gm_id, length) * band_integral(
        nmos.exponent(load_gm_id, length), band)
    return 2.0 * (k_in + k_load / stage.load_area * (load_gm_id / gm_id) ** 2)


def geometry(kit, stage, drain, area):
    """W and L (um) that hold gm/ID at the drain current and gate area."""
    pmos = kit(PMOS, "tt")
    low, high = math.log(0.13), math.log(200.0)
    for _ in range(80):
        middle = 0.5 * (low + high)
        length = math.exp(middle)
        if drain / pmos.id_per_w(stage.gm_id, length) * length > area:
            high = middle
        else:
            low = middle
    length = math.exp(0.5 * (low + high))
    return area / length, length


def gate_cap(kit, stage, width, length):
    """Capacitance that one input device puts on its gate node, from the gm/ID table
    nearest in L."""
    pmos = kit(PMOS, "tt")
    nearest = min(pmos.lengths, key=lambda l_um: abs(math.log(l_um / length)))
    rows = sorted((r for r in pmos.dc if r["l_um"] == nearest), key=lambda r: r["vgs"])
    peak = max(range(len(rows)), key=lambda j: rows[j]["gm_id"])
    row = min(rows[peak:], key=lambda r: abs(r["gm_id"] - stage.gm_id))
    return INPUT_CAP_FRACTION * row["cgg"] / (row["w_um"] * row["l_um"]) * width * length


def largest_area(kit, stage, drain):
    """Gate area whose input capacitance is exactly the stage's limit."""
    low, high = 1.0, 1e6
    for _ in range(80):
        area = math.sqrt(low * high)
        width, length = geometry(kit, stage, drain, area)
        if gate_cap(kit, stage, width, length) > stage.input_cap:
            high = area
        else:
            low = area
    return low


# ------------------------------------------------------------------------------
# Allocation
# ------------------------------------------------------------------------------

def allocate(kit, opamp_power, plan=PLAN, setting=budget.HARDEST):
    g = budget.chain(setting).power_gain_ahead
    width = budget.BAND[1] - budget.BAND[0]
    nominal_l = 4.0

    k_th = {n: thermal_k(kit, plan[n], "tt", plan[n].gm_id, plan[n].load_gm_id, nominal_l)
            * width for n in STAGES}
    k_fl = {n: flicker_k(kit, plan[n], "tt", plan[n].gm_id, plan[n].load_gm_id, nominal_l)
            for n in STAGES}

    # The stage with a fixed pair current sets the thermal total, and the flicker total
    # is what the op-amp budget leaves.
    fixed = [n for n in STAGES if plan[n].drain > 0]
    if len(fixed) != 1:
        raise ValueError("exactly one stage must have its pair current fixed")
    anchor = fixed[0]
    unit = budget.closed_form(1.0, k_th, g)
    own = k_th[anchor] / (g[anchor] * plan[anchor].drain)
    thermal_total = own / unit[anchor]
    if thermal_total >= opamp_power:
        raise ValueError(f"{anchor} at {plan[anchor].drain * 1e6:g} uA alone takes the "
                         "whole op-amp budget")
    thermal = budget.closed_form(thermal_total, k_th, g)
    flicker_total = opamp_power - thermal_total

    # A stage with a capacitance limit gets at most the area that meets it, so at least
    # the flicker power of that area. The weight that would give the same share in the
    # closed form is kept for the report.
    drains = {n: k_th[n] / (g[n] * thermal[n]) for n in STAGES}
    least = {}
    for n in STAGES:
        if plan[n].input_cap > 0:
            least[n] = k_fl[n] / (g[n] * largest_area(kit, plan[n], drains[n]))
    flicker = budget.closed_form(flicker_total, k_fl, g, low=least)
    areas = {n: k_fl[n] / (g[n] * flicker[n]) for n in STAGES}
    free = [n for n in STAGES if n not in least or flicker[n] > least[n] * (1 + 1e-9)]
    scale = sum(flicker[n] for n in free) / sum(math.sqrt(k_fl[n] / g[n]) for n in free)
    weights = {n: (flicker[n] / (scale * math.sqrt(k_fl[n] / g[n]))) ** 2 for n in STAGES}

    results = {}
    for n in STAGES:
        w_um, l_um = geometry(kit, plan[n], drains[n], areas[n])
        stage = replace(plan[n], area_weight=weights[n])
        results[n] = Result(stage, thermal[n] / opamp_power, flicker[n] / opamp_power,
                            drains[n], areas[n], w_um, l_um,
                            gate_cap(kit, stage, w_um, l_um), {})
    for corner in ("tt", CHECK_CORNER):
        for n, r in results.items():
            r.noise[corner] = predict(kit, r, corner, g[n])
    return results


def predict(kit, result, corner, power_gain):
    """Thermal and flicker parts (V2 at the chain input) with the drawn W, L and I_D."""
    stage = result.stage
    width = budget.BAND[1] - budget.BAND[0]
    density = result.drain / result.width
    gm_id = kit(PMOS, corner).gm_id(density, result.length)
    load_gm_id = kit(NMOS, corner).gm_id(
        kit(NMOS, "tt").id_per_w(stage.load_gm_id, result.length), result.length)
    thermal = thermal_k(kit, stage, corner, gm_id, load_gm_id, result.length) * width \
        / result.drain
    flicker = flicker_k(kit, stage, corner, gm_id, load_gm_id, result.length) / result.area
    return thermal / power_gain, flicker / power_gain


def chain_noise(results, corner):
    resistors = sum(budget.resistor_noise(corner).values())
    opamps = sum(sum(r.noise[corner]) for r in results.values())
    return resistors + budget.VCM_BUDGET + opamps


def solve(kit, plan=PLAN):
    """Allocation at the tt target, tightened until ss_hot keeps its margin."""
    limit = budget.LIMIT * 10 ** (-budget.MARGIN_DB / 10)
    power = budget.opamp_budget(budget.TARGET_TT, "tt")
    results = allocate(kit, power, plan)
    for _ in range(40):
        if chain_noise(results, CHECK_CORNER) <= limit * (1 + 1e-4):
            break
        power *= (limit / chain_noise(results, CHECK_CORNER)) ** 1.2
        results = allocate(kit, power, plan)
    return power, results


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(power, results):
    g = budget.chain().power_gain_ahead
    lines = []
    add = lines.append
    add("Noise allocation at 20 dB + 21 dB, 20 Hz to 22 kHz, referred to the chain input")
    add("")
    add(f"{'resistor':16s} {'tt V2':>10s} {'ss_hot V2':>10s}")
    tt, hot = budget.resistor_noise("tt"), budget.resistor_noise(CHECK_CORNER)
    for name in tt:
        add(f"{name:16s} {tt[name]:10.3e} {hot[name]:10.3e}")
    add(f"{'VCM path':16s} {budget.VCM_BUDGET:10.3e} {budget.VCM_BUDGET:10.3e}")
    add(f"{'op-amps':16s} {power:10.3e}")
    add("")
    add(f"{'stage':8s} {'I uA':>5s} {'G_i':>8s} {'th %':>6s} {'fl %':>6s} {'ID uA':>8s} {'gm/ID':>6s} "
        f"{'W um':>8s} {'L um':>6s} {'A um2':>8s} {'Cin pF':>7s} {'weight':>7s} "
        f"{'tt th':>9s} {'tt fl':>9s} {'hot th':>9s} {'hot fl':>9s}")
    for n, r in results.items():
        s = r.stage
        add(f"{n:8s} {s.supply * 1e6:5.0f} {g[n]:8.4g} {100 * r.thermal_share:6.2f} {100 * r.flicker_share:6.2f} "
            f"{r.drain * 1e6:8.3f} {s.gm_id:6.1f} {r.width:8.1f} {r.length:6.2f} "
            f"{r.area:8.1f} {r.gate_cap * 1e12:7.2f} {s.area_weight:7.2f} "
            f"{r.noise['tt'][0]:9.2e} {r.noise['tt'][1]:9.2e} "
            f"{r.noise[CHECK_CORNER][0]:9.2e} {r.noise[CHECK_CORNER][1]:9.2e}")
    add("")
    add(f"{'stage':8s} {'own tt V2':>10s} {'own tt nV/rtHz':>15s} {'own hot V2':>11s}")
    width = budget.BAND[1] - budget.BAND[0]
    for n, r in results.items():
        own_tt = sum(r.noise["tt"]) * g[n]
        own_hot = sum(r.noise[CHECK_CORNER]) * g[n]
        add(f"{n:8s} {own_tt:10.3e} {math.sqrt(own_tt / width) * 1e9:15.2f} {own_hot:11.3e}")
    add("")
    for corner in ("tt", CHECK_CORNER):
        total = chain_noise(results, corner)
        add(f"chain at {corner:7s} {total:10.3e} V2  {dbv(total):7.2f} dBV")
    add(f"limit            {budget.LIMIT:10.3e} V2  {dbv(budget.LIMIT):7.2f} dBV "
        f"(ss_hot margin {dbv(budget.LIMIT) - dbv(chain_noise(results, CHECK_CORNER)):.2f} dB)")
    add("")
    add("I is the op-amp's whole current in the plan and ID the current of one input device.")
    add("A is the gate area of one input device, and Cin is what it puts on its gate node")
    add("(0.56 of Cgg in a differential pair). The load mirror is counted in each stage's")
    add("noise. Tail, cascode and second-stage noise is not.")
    add(f"W holds for fingers of {sweep.WIDTH:g} um, the width of the tables. The kit's PMOS")
    add("carries about a quarter less current per um in 25 um fingers at the same bias.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-form noise allocation")
    parser.add_argument("--tables", default=str(sweep.TABLES))
    parser.add_argument("--output", help="also write the table to this file")
    parser.add_argument("--pre-drain", type=float, help="pre_ota current per input device, uA")
    parser.add_argument("--pga-cap", type=float, help="pga_ota input gate capacitance, pF")
    args = parser.parse_args(argv)
    plan = dict(PLAN)
    if args.pre_drain:
        plan["pre_ota"] = replace(plan["pre_ota"], drain=args.pre_drain * 1e-6)
    if args.pga_cap:
        plan["pga_ota"] = replace(plan["pga_ota"], input_cap=args.pga_cap * 1e-12)
    power, results = solve(Kit(args.tables), plan)
    text = report(power, results)
    print(text)
    if args.output:
        with open(args.output, "w") as handle:
            handle.write(text + "\n")


if __name__ == "__main__":
    main()
