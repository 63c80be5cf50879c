"""Delay model of one channel"""

import dataclasses
import json

import numpy as np

PERIOD_NS = 100.0
LSB_NS = PERIOD_NS / 128
CLOCK_MHZ = 1e3 / PERIOD_NS
CODES = np.arange(112)
PEDESTAL = 2
UNITS = 128

# level about which the mirror's and the comparator's polynomials are taken
MID_V = 0.3


@dataclasses.dataclass
class Parameters:
    # edge paths
    clk_to_rstg_ns: float
    fire_to_out_ns: float

    # switched-capacitor loop
    csc_pf: float
    cf_pf: float
    vref_pin_v: float
    ota_offset_mv: float
    loop_residual_pct: float

    # ramp
    mirror_ratio: float
    mirror_ratio_per_v: float
    ramp_cap_pf: float
    ramp_start_mv: float
    ramp_current_step_pct: float
    comp_input_charge_fc: float
    comp_input_scale_mv: float

    # threshold at the vth pin, codes 0 to 111, and its source resistance
    vth_code_v: np.ndarray
    string_kohm: float
    switch_kohm: float
    source_kohm: float = 1.0

    # comparator
    comp_delay_ns: float = 0.0
    comp_delay_ns_per_v: float = 0.0
    comp_delay_ns_per_v2: float = 0.0
    vth_input_ff: float = 0.0

    # offsets that only mismatch moves
    comp_offset_mv: float = 0.0
    tap_offset_mv: float = 0.0

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)

    def save(self, path):
        fields = dataclasses.asdict(self) | {"vth_code_v": [float(value) for value in self.vth_code_v]}
        with open(path, "w") as handle:
            json.dump(fields, handle, indent=1)

    @classmethod
    def load(cls, path):
        with open(path) as handle:
            fields = json.load(handle)
        names = {field.name for field in dataclasses.fields(cls)}
        if set(fields) != names:
            raise ValueError(f"{path}: fields differ from the model's: {sorted(set(fields) ^ names)}")
        fields["vth_code_v"] = np.asarray(fields["vth_code_v"], dtype=float)
        if fields["vth_code_v"].shape != (len(CODES),):
            raise ValueError(f"{path}: vth_code_v needs one level for each of codes 0 to {CODES[-1]}")
        return cls(**fields)


SCALARS = [field.name for field in dataclasses.fields(Parameters) if field.name != "vth_code_v"]


# loop current, I = 2 Csc f V/(1 - a/2)

def share_a(p):
    return p.csc_pf / (p.csc_pf + p.cf_pf)


def x_mean_v(p):
    return p.vref_pin_v + p.ota_offset_mv * 1e-3


def ideal_loop_current_ua(p):
    return 2 * p.csc_pf * CLOCK_MHZ * x_mean_v(p) / (1 - share_a(p) / 2)


def loop_current_ua(p):
    return ideal_loop_current_ua(p) * (1 + p.loop_residual_pct / 100)


# ramp, charge on its node against the mirror's current
# The comparator's ramp-side input takes extra charge as its pair nears balance, comp_input_charge_fc
# in all, over a scale of comp_input_scale_mv below the threshold. The loop's phases change at the
# falling clock edge, and the mirror's current is ramp_current_step_pct higher before that edge than
# after it.

def mirror(p, level_v):
    return p.mirror_ratio * (1 + p.mirror_ratio_per_v * (level_v - MID_V))


def ramp_charge_fc(p, level_v):
    swing_mv = level_v * 1e3 - p.ramp_start_mv
    return p.ramp_cap_pf * swing_mv + p.comp_input_charge_fc * (1 - np.exp(-swing_mv / p.comp_input_scale_mv))


def ramp_current_ua(p, level_v, half):
    start_v = p.ramp_start_mv * 1e-3
    step = p.ramp_current_step_pct / 100 * (1 if half == 1 else -1)
    return mirror(p, (start_v + level_v) / 2) * loop_current_ua(p) * (1 + step)


def ramp_time_ns(p, level_v):
    """Time from the fall of rst_g until the ramp reaches level_v."""
    charge = ramp_charge_fc(p, level_v)
    first_ua, second_ua = ramp_current_ua(p, level_v, 1), ramp_current_ua(p, level_v, 2)
    half_ns = PERIOD_NS / 2 - p.clk_to_rstg_ns
    if charge <= first_ua * half_ns:
        return charge / first_ua
    return half_ns + (charge - first_ua * half_ns) / second_ua


def slope_mv_per_ns(p, level_v):
    """Mean slope from the start up to level_v."""
    return (level_v * 1e3 - p.ramp_start_mv) / ramp_time_ns(p, level_v)


# threshold, tap n + 2 less the comparator's pull through the source resistance

def threshold_v(p, code):
    return p.vth_code_v[code] + (p.comp_offset_mv + p.tap_offset_mv) * 1e-3


def thevenin_kohm(p, code):
    tap = min(code + PEDESTAL, 113)
    below = p.string_kohm * tap / UNITS
    above = p.string_kohm * (UNITS - tap) / UNITS + p.source_kohm
    return below * above / (below + above) + p.switch_kohm


def bow_ns(p, code):
    return p.vth_input_ff * thevenin_kohm(p, code) * 1e-3


# comparator, crossing to fire

def comp_delay_ns(p, level_v):
    offset = level_v - MID_V
    return p.comp_delay_ns + p.comp_delay_ns_per_v * offset + p.comp_delay_ns_per_v2 * offset**2


# delay of each code

def delay_ns(p, code):
    level = threshold_v(p, code)
    return (p.clk_to_rstg_ns + ramp_time_ns(p, level) + comp_delay_ns(p, level) + bow_ns(p, code)
            + p.fire_to_out_ns)


def delays_ns(p, codes=CODES):
    return np.array([delay_ns(p, int(code)) for code in codes])


# linearity, end-point line over codes 0 to 111, in LSB of 100 ns/128

def endpoint_step_ns(delays):
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (len(CODES),) or not np.all(np.isfinite(delays)):
        raise ValueError(f"linearity needs a finite delay for each of codes 0 to {CODES[-1]}")
    return (delays[-1] - delays[0]) / CODES[-1]


def inl_lsb(delays):
    step = endpoint_step_ns(delays)
    return (np.asarray(delays) - delays[0] - CODES * step) / LSB_NS


def dnl_lsb(delays):
    step = endpoint_step_ns(delays)
    return (np.diff(np.asarray(delays)) - step) / LSB_NS


def worst_inl_lsb(delays):
    return float(np.max(np.abs(inl_lsb(delays))))


def max_dnl_lsb(delays):
    return float(np.max(np.abs(dnl_lsb(delays))))


def gain_error_pct(delays):
    delays = np.asarray(delays, dtype=float)
    return ((delays[96] - delays[16]) / 80 / LSB_NS - 1) * 100


# spread across channels from block sigmas

def delay_sigma_ns(p, sigmas, code=96, relative_step=1e-3):
    """Delay sigma at one code from independent parameter sigmas, each in its parameter's unit."""
    terms = spread_terms_ns(p, sigmas, code, relative_step)
    return float(np.sqrt(sum(value**2 for value in terms.values())))


def spread_terms_ns(p, sigmas, code=96, relative_step=1e-3):
    unknown = sorted(set(sigmas) - set(SCALARS))
    if unknown:
        raise KeyError(f"no model parameter named {', '.join(unknown)}")
    centre = delay_ns(p, code)
    terms = {}
    for name, sigma in sigmas.items():
        value = getattr(p, name)
        step = relative_step * abs(value) if value else relative_step
        moved = delay_ns(p.replace(**{name: value + step}), code)
        terms[name] = (moved - centre) / step * sigma
    return terms


# spread across channels from the blocks' mismatch runs
# A string tap's random error grows as sqrt(k (N - k)) along the string, so the string's sigma,
# measured at one tap, is scaled to each code's tap.

def string_sigma_mv(sigma_mv, measured_tap, code):
    tap = min(code + PEDESTAL, 113)
    return sigma_mv * np.sqrt(tap * (UNITS - tap) / (measured_tap * (UNITS - measured_tap)))


def block_sigmas(p, blocks, code):
    """Parameter sigmas at one code from the block runs' sigmas.

    blocks holds mirror_pct (mirror output against its reference), ota_mv (OTA input offset),
    comp_mv (comparator input offset), string_mv and string_tap (a tap's error and that tap), and
    caps_pct (2 Csc against Cr)."""
    return {
        "mirror_ratio": blocks["mirror_pct"] / 100 * p.mirror_ratio,
        "ota_offset_mv": blocks["ota_mv"],
        "comp_offset_mv": blocks["comp_mv"],
        "tap_offset_mv": string_sigma_mv(blocks["string_mv"], blocks["string_tap"], code),
        "csc_pf": blocks["caps_pct"] / 100 * p.csc_pf,
    }


def channel_spread_ns(p, blocks, codes=CODES):
    """Delay sigma across channels at each code, the blocks' mismatch taken as independent."""
    return np.array([delay_sigma_ns(p, block_sigmas(p, blocks, int(code)), int(code)) for code in codes])
