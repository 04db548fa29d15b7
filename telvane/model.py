# ----------------------------------------------------------------------------
# model.py : buffer error, trim and noise model
# ----------------------------------------------------------------------------
from __future__ import annotations

import json
import math
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

BITS            = 6
REFERENCE_UNITS = 104          # units in the DAC's reference diode
MID_CODE        = 32
V_TRIM          = 0.3          # V, trim input
EDGE            = 0.1          # V, range ends from each rail
R_SOURCE        = 10e3         # Ohm, node source impedance
NOISE_FREQUENCY = 10e3         # Hz
SOLE_PAIR       = 0.95         # gm share above which one pair alone sets the offset
LOSS_WIDTH      = (0.01, 0.06) # V, bounds of the end-loss decay, a few UT

# Mismatch, one sigma: pair paths from the kit's threshold matching over the
# pair and load areas, shift network and DAC units as ratios
SIGMA_VOS_P     = 1.7e-3       # V, PMOS pair and its loads
SIGMA_VOS_N     = 1.5e-3       # V, NMOS pair and its loads
SIGMA_R_LS      = 0.08e-2      # R_ls+ against R_ls-
SIGMA_SINK      = 0.15e-2      # sink against sink
SIGMA_UNIT      = 1.8e-2       # one DAC unit

TABLES  = ("vin", "x_p", "x_n", "gmid_p", "gmid_n", "g_in", "g_out", "shift_p", "shift_n",
           "i_in", "r_on", "i_ref")
SCALARS = ("vdd", "temp", "vos_p", "vos_n", "cm_p", "cm_n", "loss_low", "loss_high",
           "loss_width", "b_p", "i_unit")


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
@dataclass
class Parameters:
    """Block-bench parameters of one corner. Tables are against Vin (V).

    x_p, x_n        pair currents over the PMOS tail
    gmid_p, gmid_n  gm/ID of one pair device (1/V)
    g_in, g_out     OTA output current against inp, and against inn and out together (S)
    shift_p/_n      level shift on the inp and inn sides (V)
    i_in            current drawn from the selected node (A)
    r_on            mux channel resistance (Ohm)
    i_ref           DAC reference, the copy of the PMOS tail share (A)
    vos_p, vos_n    pair offsets at V_TRIM and VDD - 0.2 V (V)
    cm_p, cm_n      their slopes against common mode (V/V)
    loss_low/_high  loss at 0.1 V from each rail (V), loss_width its decay (V)
    b_p             mirror gain of the PMOS path, G/gm_p at V_TRIM
    i_unit          DAC unit current at i_ref(V_TRIM) (A), units the units of each bit
    noise           input-referred density at 10 kHz by group (V/rtHz) at each level
    """

    corner: str
    vdd: float
    temp: float
    vin: np.ndarray
    x_p: np.ndarray
    x_n: np.ndarray
    gmid_p: np.ndarray
    gmid_n: np.ndarray
    g_in: np.ndarray
    g_out: np.ndarray
    shift_p: np.ndarray
    shift_n: np.ndarray
    i_in: np.ndarray
    r_on: np.ndarray
    i_ref: np.ndarray
    vos_p: float
    vos_n: float
    cm_p: float
    cm_n: float
    loss_low: float
    loss_high: float
    loss_width: float
    b_p: float
    i_unit: float
    units: tuple = ()
    noise: dict = field(default_factory=dict)

    def __post_init__(self):
        for name in TABLES:
            table = np.asarray(getattr(self, name), dtype=float)
            if table.ndim != 1 or table.size < 2 or not np.all(np.isfinite(table)):
                raise ModelError(f"table {name} is not a finite vector of two or more values")
            setattr(self, name, table)
        if any(getattr(self, name).size != self.vin.size for name in TABLES):
            raise ModelError("tables differ in length")
        if np.any(np.diff(self.vin) <= 0):
            raise ModelError("vin does not rise")
        for name in SCALARS:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{name} is not a finite number: {value!r}")
            setattr(self, name, float(value))
        units = np.asarray(self.units, dtype=float)
        if units.shape != (BITS,) or not np.all(np.isfinite(units)) or np.any(units <= 0):
            raise ModelError(f"units must be {BITS} positive numbers: {self.units!r}")
        self.units = tuple(float(unit) for unit in units)
        if self.loss_width <= 0 or self.b_p <= 0 or self.i_unit <= 0:
            raise ModelError("loss_width, b_p and i_unit must be positive")

    @property
    def handover(self):
        """Vin at which the NMOS pair first carries half of the tail (V)."""
        above = np.nonzero(self.x_n >= 0.5)[0]
        if above.size == 0:
            return float(self.vin[-1])
        index = above[0]
        if index == 0:
            return float(self.vin[0])
        return float(np.interp(0.5, self.x_n[index - 1:index + 1], self.vin[index - 1:index + 1]))

    def table(self, name, vin):
        """Linear interpolation of a table, refused outside the swept range."""
        vin = np.asarray(vin, dtype=float)
        if np.any(vin < self.vin[0] - 1e-9) or np.any(vin > self.vin[-1] + 1e-9):
            raise ModelError(f"Vin outside the swept {self.vin[0]:.3f} to {self.vin[-1]:.3f} V")
        return np.interp(vin, self.vin, getattr(self, name))

    def to_dict(self):
        data = {}
        for item in fields(self):
            value = getattr(self, item.name)
            data[item.name] = value.tolist() if isinstance(value, np.ndarray) else value
        data["units"] = list(self.units)
        return data

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ModelError("parameters are not a mapping")
        names = {item.name for item in fields(cls)}
        missing = sorted(names - {"noise"} - set(data))
        if missing:
            raise ModelError(f"parameters lack {', '.join(missing)}")
        unknown = sorted(set(data) - names)
        if unknown:
            raise ModelError(f"unknown parameters {', '.join(unknown)}")
        try:
            return cls(**data)
        except (TypeError, ValueError) as error:
            raise ModelError(f"garbled parameters: {error}") from error


def load(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"cannot read parameters from {path}: {error}") from error
    return Parameters.from_dict(data)


@dataclass(frozen=True)
class Draw:
    """One mismatch sample: pair offsets (V), shift mismatch (fraction), DAC units."""

    vos_p: float = 0.0
    vos_n: float = 0.0
    shift: float = 0.0
    units: tuple | None = None


def draw(parameters, rng):
    """A mismatch sample with the sigmas above. Unit counts scatter as sqrt(n)."""
    nominal = np.asarray(parameters.units)
    return Draw(vos_p=rng.normal(0.0, SIGMA_VOS_P),
                vos_n=rng.normal(0.0, SIGMA_VOS_N),
                shift=rng.normal(0.0, math.hypot(SIGMA_R_LS, SIGMA_SINK)),
                units=tuple(nominal + SIGMA_UNIT * np.sqrt(nominal) * rng.normal(size=BITS)))


# ----------------------------------------------------------------------------
# Output error against common mode
# ----------------------------------------------------------------------------
def pmos_weight(p, vin):
    """Share of the PMOS pair in the input gm.

    w_p = x_p (gm/ID)_p / (x_p (gm/ID)_p + x_n (gm/ID)_n)
    """
    gm_p = p.table("x_p", vin) * p.table("gmid_p", vin)
    gm_n = p.table("x_n", vin) * p.table("gmid_n", vin)
    return gm_p / (gm_p + gm_n)


def pair_offsets(p, vin, sample=Draw()):
    """Offset of each pair with its loads.

    V_os,p = V_p + k_p (Vin - V_trim),  V_os,n = V_n + k_n (Vin - (VDD - 0.2))
    """
    vin = np.asarray(vin, dtype=float)
    return (p.vos_p + sample.vos_p + p.cm_p * (vin - V_TRIM),
            p.vos_n + sample.vos_n + p.cm_n * (vin - (p.vdd - 2 * EDGE)))


def shift_mismatch(p, vin, sample=Draw()):
    """Difference of the two level shifts, S_p - S_n, which the PMOS gates see.

    dS = S_p - S_n + epsilon S,  epsilon from R_ls and sink matching
    """
    shift = p.table("shift_p", vin)
    return shift - p.table("shift_n", vin) + sample.shift * shift


def end_loss(p, vin):
    """Output stack losing current at 0.1 V from either rail.

    V_end = L_lo exp(-(Vin - 0.1)/lambda) + L_hi exp(-(VDD - 0.1 - Vin)/lambda)
    """
    vin = np.asarray(vin, dtype=float)
    low = np.exp(-np.clip(vin - EDGE, 0, None) / p.loss_width)
    high = np.exp(-np.clip(p.vdd - EDGE - vin, 0, None) / p.loss_width)
    return p.loss_low * low + p.loss_high * high


def source_drop(p, vin):
    """Input current through the source and the channel, I_in (R_s + R_on)."""
    return p.table("i_in", vin) * (R_SOURCE + p.table("r_on", vin))


def loop_factor(p, vin):
    """Finite loop gain, A/(1 + A) = G/G_out."""
    return p.table("g_in", vin) / p.table("g_out", vin)


def output_error(p, vin, code=MID_CODE, sample=Draw()):
    """Vpad - Vin of the buffer, node driven through R_s.

    e = A/(1 + A) [w_p (V_os,p - dS) + (1 - w_p) V_os,n + V_dac + V_end - I_in (R_s + R_on)]
    """
    w_p = pmos_weight(p, vin)
    vos_p, vos_n = pair_offsets(p, vin, sample)
    inner = (w_p * (vos_p - shift_mismatch(p, vin, sample)) + (1 - w_p) * vos_n
             + trim_offset(p, vin, code, sample.units) + end_loss(p, vin) - source_drop(p, vin))
    error = loop_factor(p, vin) * inner
    return float(error) if np.ndim(error) == 0 else error


# ----------------------------------------------------------------------------
# Offset against trim code
# ----------------------------------------------------------------------------
def code_bits(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 1 << BITS:
        raise ModelError(f"trim code {code!r} is not an integer from 0 to {(1 << BITS) - 1}")
    return np.array([code >> bit & 1 for bit in range(BITS)])


def unit_current(p, vin):
    """DAC unit current, faded with the PMOS tail share, I_u(Vin) = I_u i_ref(Vin)/i_ref(V_trim)."""
    return p.i_unit * p.table("i_ref", vin) / float(p.table("i_ref", V_TRIM))


def lsb(p, vin=V_TRIM):
    """Input-referred step of one code, LSB = 2 I_u B_p / G."""
    value = 2 * unit_current(p, vin) * p.b_p / p.table("g_in", vin)
    return float(value) if np.ndim(value) == 0 else value


def dac_imbalance(units, code):
    """Units sunk from dna less those from dnb: 1 + sum (1 - 2 b_k) n_k."""
    return 1.0 + float(np.sum((1 - 2 * code_bits(code)) * np.asarray(units)))


def trim_offset(p, vin, code=MID_CODE, units=None):
    """Input-referred DAC offset against the parameters at code 32.

    V_dac = LSB/2 (D(code, n) - D(32, n_0)),  D = 1 + sum (1 - 2 b_k) n_k
    """
    units = p.units if units is None else units
    return lsb(p, vin) / 2 * (dac_imbalance(units, code) - dac_imbalance(p.units, MID_CODE))


def offset(p, code, vin=V_TRIM, sample=Draw()):
    """Offset at the trim input against code."""
    return output_error(p, vin, code, sample)


# ----------------------------------------------------------------------------
# Input noise
# ----------------------------------------------------------------------------
NOISE_GROUPS = ("pairs", "r_ls", "sinks", "rest")


def input_noise(p):
    """Input-referred density at 10 kHz, the worse of the noise levels.

    e_n = sqrt(e_pairs^2 + e_Rls^2 + e_sinks^2 + e_rest^2)
    """
    levels = p.noise.get("vin") if isinstance(p.noise, dict) else None
    if not levels:
        raise ModelError("no noise contributions in the parameters")
    totals = []
    for index in range(len(levels)):
        parts = [p.noise[group][index] for group in NOISE_GROUPS]
        if not all(isinstance(part, (int, float)) and math.isfinite(part) and part >= 0
                   for part in parts):
            raise ModelError(f"garbled noise contribution at {levels[index]} V: {parts}")
        totals.append(math.sqrt(sum(part ** 2 for part in parts)))
    return max(totals)


# ----------------------------------------------------------------------------
# Fit from the block benches
# ----------------------------------------------------------------------------
def gm_over_id(gm, current, tail):
    """gm/ID of one device, held at its last value where the pair is off."""
    valid = current > 1e-3 * tail
    if not np.any(valid):
        raise ModelError("a pair never carries current")
    ratio = np.where(valid, gm / np.where(valid, current / 2, 1.0), np.nan)
    index = np.arange(ratio.size)
    return np.interp(index, index[valid], ratio[valid])


def fit_offsets(vin, vos, w_p, vdd):
    """Pair offsets, their slopes and the end losses from the open-loop offset."""
    alone = (w_p >= SOLE_PAIR) | (w_p <= 1 - SOLE_PAIR)

    def shape(x):
        vos_p, vos_n, cm_p, cm_n, low, high, width = x
        offsets = (w_p * (vos_p + cm_p * (vin - V_TRIM))
                   + (1 - w_p) * (vos_n + cm_n * (vin - (vdd - 2 * EDGE))))
        ends = low * np.exp(-(vin - EDGE) / width) + high * np.exp(-(vdd - EDGE - vin) / width)
        return offsets + ends

    start = [vos[np.argmin(np.abs(vin - V_TRIM))], vos[-1], 0, 0, 0, 0, 0.03]
    result = least_squares(lambda x: (shape(x) - vos)[alone] * 1e3, start,
                           bounds=([-1, -1, -1, -1, -1, -1, LOSS_WIDTH[0]], [1, 1, 1, 1, 1, 1, LOSS_WIDTH[1]]))
    if not result.success:
        raise ModelError(f"offset fit failed: {result.message}")
    return result.x


def fit(core, ron, dac, noise, vdd, temp, corner):
    """Parameters from the block benches' results.

    core   input stage and OTA with the loop open, tables against Vin
    ron    channel resistance against the same Vin
    dac    DAC current sunk from dna less dnb (A) for code 0, each bit alone and 63,
           with the reference at i_ref(V_TRIM), which sets the unit through 104 units
    noise  input-referred density by group at each level
    """
    vin = np.asarray(core["vin"], dtype=float)
    tail = np.asarray(core["i_tail_p"], dtype=float)
    x_p = np.asarray(core["i_pair_p"]) / tail
    x_n = np.asarray(core["i_pair_n"]) / tail
    gmid_p = gm_over_id(np.asarray(core["gm_p"]), np.asarray(core["i_pair_p"]), tail)
    gmid_n = gm_over_id(np.asarray(core["gm_n"]), np.asarray(core["i_pair_n"]), tail)
    g_in = np.asarray(core["g_in"], dtype=float)
    vos = np.asarray(core["i_out"]) / g_in
    w_p = x_p * gmid_p / (x_p * gmid_p + x_n * gmid_n)
    vos_p, vos_n, cm_p, cm_n, low, high, width = fit_offsets(vin, vos, w_p, vdd)

    trim_index = int(np.argmin(np.abs(vin - V_TRIM)))
    b_p = float(g_in[trim_index] / core["gm_p"][trim_index])

    # DAC: each set bit moves its units from dna to dnb, counted in reference units
    if any(code not in dac for code in [0] + [1 << bit for bit in range(BITS)]):
        raise ModelError("DAC currents lack a code")
    i_unit = float(core["i_ref"][trim_index]) / REFERENCE_UNITS
    units = tuple((dac[0] - dac[1 << bit]) / (2 * i_unit) for bit in range(BITS))

    groups = {"vin": [level["vin"] for level in noise]}
    for group in NOISE_GROUPS:
        groups[group] = [level[group] for level in noise]

    return Parameters(
        corner=corner, vdd=vdd, temp=temp, vin=vin, x_p=x_p, x_n=x_n,
        gmid_p=gmid_p, gmid_n=gmid_n, g_in=g_in, g_out=np.asarray(core["g_out"]),
        shift_p=np.asarray(core["shift_p"]), shift_n=np.asarray(core["shift_n"]),
        i_in=np.asarray(core["i_in"]), r_on=np.asarray(ron), i_ref=np.asarray(core["i_ref"]),
        vos_p=float(vos_p), vos_n=float(vos_n), cm_p=float(cm_p), cm_n=float(cm_n),
        loss_low=float(low), loss_high=float(high), loss_width=float(width),
        b_p=b_p, i_unit=float(i_unit), units=units, noise=groups)


def comparison_points(p):
    """Five inputs: both ends, the trim input, below the handover and midway to it."""
    below = p.handover - 0.1
    points = [EDGE, V_TRIM, (V_TRIM + below) / 2, below, p.vdd - EDGE]
    return np.round(np.array(points) / 0.01) * 0.01


# ----------------------------------------------------------------------------
# Trim through the model
# ----------------------------------------------------------------------------
class ModelTester:
    """The production trim's tester on the model at the trim input."""

    def __init__(self, parameters, sample=Draw(), vin=V_TRIM):
        self.parameters, self.sample, self.vin = parameters, sample, vin
        self.code = None

    def set_code(self, code):
        self.code = code

    def read_pad(self):
        if self.code is None:
            raise ModelError("pad read with the trim released")
        return self.vin + offset(self.parameters, self.code, self.vin, self.sample)

    def read_input(self):
        return self.vin
