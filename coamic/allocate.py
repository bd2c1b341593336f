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
    supply: float            # A, the op-amp's row in the current budget
    bias: float              # A, reference and bias branches of the cell
    gm_id: float             # input pair at tt
    load_gm_id: float        # NMOS mirror load
    load_area: float         # load gate area over input gate area
    second: float = 0.0      # A, a second stage ahead of an output follower
    area_weight: float = 1.0
    input_cap: float = 0.0   # F, most gate capacitance allowed on the inverting input


# Bias is each cell's 10 uA reference diode, and pre_ota's 5 uA NMOS diode besides.
# pre_ota's second stage drives only the follower's gate, so no load sets its 60 uA.
# That current sets 1/gm of the second stage, on which the nulling resistor rests.
PLAN = {
    "pre_ota": Stage("pre_ota", 400e-6, 15e-6, 24.0, 10.0, 0.5, second=60e-6),
    "pga_ota": Stage("pga_ota", 320e-6, 10e-6, 20.0, 10.0, 1.0, input_cap=0.7e-12),
    "out_ota": Stage("out_ota", 250e-6, 10e-6, 20.0, 10.0, 1.0),
}


@dataclass
class Result:
    stage: Stage
    output: float            # A, output stage from its peak load
    tail: float              # A, input-pair tail from the shared rest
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

def output_currents(loads, ratio=budget.OUTPUT_LOAD_RATIO):
    return {n: ratio * loads[n] for n in loads}


def pair_pool(plan, outputs):
    """Current (A) left for the input-pair tails once every op-amp's bias branches,
    second stage and output stage are paid from the budget."""
    pool = sum(plan[n].supply - plan[n].bias - plan[n].second - outputs[n] for n in plan)
    if pool <= 0:
        raise ValueError(f"the loads leave {pool * 1e6:.1f} uA for the input pairs")
    return pool


def share_pool(pool, k_pair, g):
    """Thermal power (V2 at the chain input) and tail current (A) of each pair when the
    pool is shared in closed form. k_pair is the pair's thermal power times its tail."""
    thermal = budget.closed_form(budget.least_total(pool, k_pair, g), k_pair, g)
    tails = {n: k_pair[n] / (g[n] * thermal[n]) for n in k_pair}
    return thermal, tails


def allocate(kit, opamp_power, plan=PLAN, setting=budget.HARDEST):
    g = budget.chain(setting).power_gain_ahead
    width = budget.BAND[1] - budget.BAND[0]
    nominal_l = 4.0

    # Per device K_T covers one drain current, and the tail carries two.
    k_pair = {n: 2.0 * width * thermal_k(kit, plan[n], "tt", plan[n].gm_id,
                                         plan[n].load_gm_id, nominal_l) for n in STAGES}
    k_fl = {n: flicker_k(kit, plan[n], "tt", plan[n].gm_id, plan[n].load_gm_id, nominal_l)
            for n in STAGES}

    # Output stages come from their loads, and only the rest of the current is shared.
    outputs = output_currents(budget.peak_loads(setting))
    pool = pair_pool(plan, outputs)
    thermal, tails = share_pool(pool, k_pair, g)
    thermal_total = sum(thermal.values())
    if thermal_total >= opamp_power:
        raise ValueError(f"the pairs' thermal noise on {pool * 1e6:.1f} uA "
                         f"({thermal_total:.3g} V2) takes the whole op-amp budget")
    flicker_total = opamp_power - thermal_total

    # A stage with a capacitance limit gets at most the area that meets it, so at least
    # the flicker power of that area. The weight that would give the same share in the
    # closed form is kept for the report.
    drains = {n: tails[n] / 2.0 for n in STAGES}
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
        results[n] = Result(stage, outputs[n], tails[n],
                            thermal[n] / opamp_power, flicker[n] / opamp_power,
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


def allowed():
    """Chain noise (V2) allowed at each checked corner."""
    return {"tt": budget.TARGET_TT,
            CHECK_CORNER: budget.LIMIT * 10 ** (-budget.MARGIN_DB / 10)}


def worst(noise, limits):
    """The corner whose noise takes the largest part of its limit, and that part."""
    if not limits or set(noise) != set(limits):
        raise ValueError("noise and limits must name the same corners")
    corner = max(limits, key=lambda c: noise[c] / limits[c])
    return corner, noise[corner] / limits[corner]


def solve(kit, plan=PLAN):
    """Allocation at the tt target, tightened until the worst checked corner holds."""
    limits = allowed()
    power = budget.opamp_budget(budget.TARGET_TT, "tt")
    results = allocate(kit, power, plan)
    for _ in range(40):
        _, used = worst({c: chain_noise(results, c) for c in limits}, limits)
        if used <= 1 + 1e-4:
            break
        power *= used ** -1.2
        results = allocate(kit, power, plan)
    else:
        raise ValueError("the allocation does not converge on the checked corners")
    return power, results


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(power, results):
    g = budget.chain().power_gain_ahead
    loads = budget.peak_loads()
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
    add(f"{'stage':8s} {'row uA':>7s} {'bias uA':>8s} {'second uA':>10s} {'load uA':>8s} "
        f"{'output uA':>10s} {'tail uA':>8s} {'whole uA':>9s}")
    for n, r in results.items():
        s = r.stage
        whole = s.bias + s.second + r.output + r.tail
        add(f"{n:8s} {s.supply * 1e6:7.0f} {s.bias * 1e6:8.1f} {s.second * 1e6:10.1f} "
            f"{loads[n] * 1e6:8.2f} {r.output * 1e6:10.1f} {r.tail * 1e6:8.1f} {whole * 1e6:9.1f}")
    supply = sum(r.stage.supply for r in results.values())
    pool = sum(r.tail for r in results.values())
    add(f"{'sum':8s} {supply * 1e6:7.0f} {'':8s} {'':10s} {'':8s} {'':10s} {pool * 1e6:8.1f} "
        f"{supply * 1e6:9.1f}")
    add("")
    add(f"{'stage':8s} {'G_i':>8s} {'th %':>6s} {'fl %':>6s} {'ID uA':>8s} {'gm/ID':>6s} "
        f"{'W um':>8s} {'L um':>6s} {'A um2':>8s} {'Cin pF':>7s} {'weight':>7s} "
        f"{'tt th':>9s} {'tt fl':>9s} {'hot th':>9s} {'hot fl':>9s}")
    for n, r in results.items():
        s = r.stage
        add(f"{n:8s} {g[n]:8.4g} {100 * r.thermal_share:6.2f} {100 * r.flicker_share:6.2f} "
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
    add("Row is the op-amp's current in the budget. Bias and second are the cell's own")
    add(f"branches, and the output stage carries {budget.OUTPUT_LOAD_RATIO:g} times the peak load current at")
    add("full scale. The pair tails share the rest of the op-amp rows in closed form, and")
    add("whole is what each op-amp then draws.")
    add("ID is the current of one input device and A its gate area. Cin is what it puts on")
    add("its gate node (0.56 of Cgg in a differential pair). The load mirror is counted in")
    add("each stage's noise. Tail, cascode and second-stage noise is not.")
    add(f"W holds for fingers of {sweep.WIDTH:g} um, the width of the tables. The kit's PMOS")
    add("carries about a quarter less current per um in 25 um fingers at the same bias.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-form noise allocation")
    parser.add_argument("--tables", default=str(sweep.TABLES))
    parser.add_argument("--output", help="also write the table to this file")
    parser.add_argument("--pga-cap", type=float, help="pga_ota input gate capacitance, pF")
    args = parser.parse_args(argv)
    plan = dict(PLAN)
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
