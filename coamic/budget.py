#-------------------------------------------------------------------------------
# budget.py             chain gains, resistor noise, closed-form share
#-------------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass

from coamic import spice

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
BAND = (20.0, 22e3)

# ---- feedback strings --------------------------------------------------------
PRE_UNITS = 60
PRE_TAPS = {20: 6, 10: 19}          # nominal dB: units from RET to INN
PRE_UNIT_OHM = 83.3                 # at the typical sheet resistance
PGA_UNITS = 404
PGA_TAPS = (202, 167, 135, 106, 81, 61, 45, 33)   # code 0..7: units from PGAIN to INN
PGA_UNIT_OHM = 99.0
PGA_STEP_DB = 3.0
OUT_FB_OHM = 100e3                  # each of the two out_fb resistors
R_BIAS_OHM = 100e3
SOURCE_OHM = 200.0

# ---- loads at full scale -----------------------------------------------------
FULL_SCALE_PEAK = 0.2               # V at OUTN and at OUTP, 0.8 Vpp differential
ADC_OHM = 40e3                      # between OUTP and OUTN
OUTPUT_LOAD_RATIO = 15.0            # output-stage current over its peak load current

# ---- tap switches (on-resistance at VCM, NMOS half only) ---------------------
PRE_SWITCH_OHM = 50.0
PGA_SWITCH_OHM = 500.0

# ---- budget ------------------------------------------------------------------
TARGET_TT = 1.41e-12                # -118.5 dBV
LIMIT = 2.51e-12                    # -116 dBV, the specification's limit
MARGIN_DB = 0.5                     # at ss_hot
VCM_BUDGET = 1.3e-13                # VCM path, referred to the chain input

HARDEST = (20, 7)                   # preamp dB, PGA code


# ------------------------------------------------------------------------------
# Gains
# ------------------------------------------------------------------------------

def db(ratio):
    return 20.0 * math.log10(ratio)


def preamp_gain(setting):
    """Non-inverting gain at 10 dB or 20 dB, a ratio of unit counts."""
    return PRE_UNITS / PRE_TAPS[setting]


def pga_gain(code):
    """Inverting gain magnitude of PGA code 0..7."""
    tap = PGA_TAPS[code]
    return (PGA_UNITS - tap) / tap


def preamp_error_db(setting):
    return db(preamp_gain(setting)) - setting


def pga_error_db(code):
    return db(pga_gain(code)) - PGA_STEP_DB * code


@dataclass(frozen=True)
class Chain:
    """Gains at one setting, and each source's power gain ahead of it."""
    preamp: float
    pga: float

    @property
    def total(self):
        # OUTP - OUTN with OUTP = -OUTN
        return 2.0 * self.preamp * self.pga

    @property
    def noise_gain(self):
        return {"pre_ota": self.preamp, "pga_ota": 1.0 + self.pga, "out_ota": 2.0}

    @property
    def power_gain_ahead(self):
        """G_i: a stage's own input-referred power divided by G_i is its part at the chain
        input. out_ota's noise reaches only OUTP, so it counts once in the difference."""
        to_output = {"pre_ota": self.preamp * 2.0 * self.pga,
                     "pga_ota": (1.0 + self.pga) * 2.0,
                     "out_ota": 2.0}
        return {name: (self.total / gain) ** 2 for name, gain in to_output.items()}

    @property
    def vcm_power_gain(self):
        # VCM drives the non-inverting inputs of pga_ota and out_ota. It reaches the
        # difference as -2 G_pga VCM, the same as a signal at PGAIN.
        return self.preamp ** 2


def chain(setting=HARDEST):
    pre_db, code = setting
    return Chain(preamp_gain(pre_db), pga_gain(code))


# ------------------------------------------------------------------------------
# Peak load currents
# ------------------------------------------------------------------------------

def peak_loads(setting=HARDEST):
    """Peak signal current (A) that each op-amp delivers at full scale.

    The 10 pF of the ADC draws 13 nA at 1 kHz and is left out."""
    _, code = setting
    gains = chain(setting)
    preout = FULL_SCALE_PEAK / gains.pga
    pre_string = PRE_UNITS * PRE_UNIT_OHM
    pga_input = PGA_TAPS[code] * PGA_UNIT_OHM
    pga_feedback = (PGA_UNITS - PGA_TAPS[code]) * PGA_UNIT_OHM
    adc = 2.0 * FULL_SCALE_PEAK / ADC_OHM
    out_fb = FULL_SCALE_PEAK / OUT_FB_OHM
    return {"pre_ota": preout / pre_string + preout / pga_input,
            "pga_ota": adc + FULL_SCALE_PEAK / pga_feedback + out_fb,
            "out_ota": adc + out_fb}


# ------------------------------------------------------------------------------
# Resistor noise
# ------------------------------------------------------------------------------

def rppd_sheet(res_corner):
    """rppd sheet resistance (Ohm/sq) of a kit resistor corner, read from the kit."""
    text = (spice.models_dir() / "cornerRES.lib").read_text()
    block = re.search(rf"^\.LIB\s+{res_corner}\s*$(.*?)^\.ENDL", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if block is None:
        raise ValueError(f"cornerRES.lib: no section {res_corner}")
    value = re.search(r"rsh_rppd\s*=\s*([0-9.eE+-]+)", block.group(1))
    if value is None:
        raise ValueError(f"cornerRES.lib: {res_corner} has no rsh_rppd")
    return float(value.group(1))


def resistor_noise(corner="tt", setting=HARDEST, band=BAND):
    """Band power (V2) of each resistor, referred to the chain input. The source's own
    200 Ohm is noiseless here, as the specification's noise row requires."""
    c = spice.corner(corner)
    scale = rppd_sheet(c.res) / rppd_sheet("res_typ")
    four_kt = 4.0 * BOLTZMANN * (c.temp + ZERO_CELSIUS)
    width = band[1] - band[0]
    pre_db, code = setting
    gains = chain(setting)

    unit = PRE_UNIT_OHM * scale
    ground = PRE_TAPS[pre_db] * unit
    feedback = (PRE_UNITS - PRE_TAPS[pre_db]) * unit
    pre_string = four_kt * feedback * ground / (feedback + ground)

    # R_BIAS noise current flows into the source through C_IN.
    bias = four_kt * SOURCE_OHM ** 2 / (R_BIAS_OHM * scale)

    unit = PGA_UNIT_OHM * scale
    r_in = PGA_TAPS[code] * unit
    r_f = (PGA_UNITS - PGA_TAPS[code]) * unit
    pga_string = four_kt * r_in * (1.0 + r_in / r_f) / gains.preamp ** 2

    g = gains.power_gain_ahead
    parts = {
        "pre_fb string": pre_string,
        "pre_fb switch": four_kt * PRE_SWITCH_OHM,
        "R_BIAS": bias,
        "pga_fb string": pga_string,
        "pga_fb switch": four_kt * PGA_SWITCH_OHM / g["pga_ota"],
        "out_fb": four_kt * 2.0 * OUT_FB_OHM * scale / gains.total ** 2,
    }
    return {name: density * width for name, density in parts.items()}


def opamp_budget(target=TARGET_TT, corner="tt", setting=HARDEST):
    """What the target leaves for the three op-amps."""
    left = target - sum(resistor_noise(corner, setting).values()) - VCM_BUDGET
    if left <= 0:
        raise ValueError(f"resistors and VCM path alone exceed {target:.3g} V2")
    return left


# ------------------------------------------------------------------------------
# Closed-form share
# ------------------------------------------------------------------------------

def least_total(cost, k, g):
    """Least sum of K_i / (G_i c_i) over costs c_i that add up to cost.

    The costs that reach it are c_i = cost sqrt(K_i/G_i) / sum_j sqrt(K_j/G_j), so the
    closed form of this total gives each stage's part."""
    if cost <= 0:
        raise ValueError(f"cost {cost!r} must be positive")
    if set(k) != set(g) or any(k[n] <= 0 or g[n] <= 0 for n in k):
        raise ValueError("K and G must name the same stages and be positive")
    return sum(math.sqrt(k[n] / g[n]) for n in k) ** 2 / cost


def closed_form(total, k, g, low=None, high=None):
    """P_i = P_T sqrt(K_i/G_i) / sum_j sqrt(K_j/G_j).

    This minimises the sum of the costs c_i when each stage's input-referred power is
    K_i / (G_i c_i). A stage whose cost has a ceiling has a least power (low), and one
    whose cost has a floor has a most power (high). Such a stage is held at its bound,
    and the rest of the total is shared again over the other stages."""
    names = list(k)
    if set(names) != set(g):
        raise ValueError("K and G name different stages")
    if total <= 0 or any(k[n] <= 0 or g[n] <= 0 for n in names):
        raise ValueError("total, K and G must be positive")
    low, high = dict(low or {}), dict(high or {})
    share, free, left = {}, list(names), total
    while free:
        weight = {n: math.sqrt(k[n] / g[n]) for n in free}
        scale = left / sum(weight.values())
        bound = {}
        for n in free:
            if n in low and weight[n] * scale < low[n]:
                bound[n] = low[n]
            elif n in high and weight[n] * scale > high[n]:
                bound[n] = high[n]
        if not bound:
            share.update({n: weight[n] * scale for n in free})
            break
        for n, value in bound.items():
            share[n] = value
            left -= value
            free.remove(n)
        if left <= 0 and free:
            raise ValueError(f"the bounded stages ({', '.join(bound)}) use the whole total")
    return {n: share[n] for n in names}
