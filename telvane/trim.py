# ----------------------------------------------------------------------------
# trim.py : production trim search
# ----------------------------------------------------------------------------
from __future__ import annotations

import math
import numbers
from dataclasses import dataclass
from typing import Protocol

import numpy as np

BITS     = 6
MID_CODE = 32
LSB      = 0.28e-3
WINDOW   = 15e-3
LIMIT    = 0.4e-3
OVERLOAD = 9.9e37


# ----------------------------------------------------------------------------
# Trim condition of each range
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class TrimCondition:
    vdd: float          # rail of the range, V
    temp: float         # C
    input: float        # V driven through a channel


CONDITIONS = {
    0: TrimCondition(vdd=1.2, temp=27, input=0.3),
    1: TrimCondition(vdd=1.8, temp=27, input=0.3),
}


def condition(supply_range) -> TrimCondition:
    """Trim condition of range 0 (1.2 V) or range 1 (1.8 V); any other is refused."""
    if isinstance(supply_range, numbers.Integral) and not isinstance(supply_range, bool):
        found = CONDITIONS.get(int(supply_range))
        if found is not None:
            return found
    raise ValueError(f"unknown range {supply_range!r}: Telvane trims range 0 (1.2 V) "
                     f"and range 1 (1.8 V)")


# ----------------------------------------------------------------------------
# Tester and results
# ----------------------------------------------------------------------------
class Tester(Protocol):
    def set_code(self, code: int | None) -> None:
        """Apply a trim code, or release the trim pins with None."""

    def read_pad(self) -> float:
        """Pad voltage in volts."""

    def read_input(self) -> float:
        """Voltage driven into the selected channel, in volts."""


@dataclass(frozen=True)
class Reading:
    step: int
    code: int
    pad: float
    input: float

    @property
    def error(self) -> float:
        return self.pad - self.input


@dataclass(frozen=True)
class TrimResult:
    code: int
    residual: float
    readings: tuple[Reading, ...]


class TrimError(RuntimeError):
    def __init__(self, message, step, code, pad, input, readings):
        super().__init__(message)
        self.step = step
        self.code = code
        self.pad = pad
        self.input = input
        self.readings = tuple(readings)

    @property
    def error(self) -> float:
        """Vpad - Vin of the reading that stopped the trim, NaN if unreadable."""
        try:
            return float(self.pad) - float(self.input)
        except (TypeError, ValueError):
            return math.nan


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
def trim(tester: Tester, supply_range=0, lsb=LSB, bits=BITS, window=WINDOW,
         limit=LIMIT) -> TrimResult:
    """Binary search for the trim code of one range. A higher code lowers Vpad.

    The tester holds the range's trim condition (condition(supply_range));
    readings outside its rails are refused. Each bit is kept while
    Vpad - Vin + lsb/2 > 0, so the residual lies in (-lsb/2, +lsb/2] plus DNL.
    The code found is applied on return. On any error the trim pins are
    released with set_code(None).
    """
    vdd = condition(supply_range).vdd
    readings = []

    def read(step, code):
        tester.set_code(code)
        pad = tester.read_pad()
        vin = tester.read_input()
        where = f"step {step} of {bits + 1}" + (" (verify)" if step > bits else "") + f", code {code}"

        def reject(problem):
            raise TrimError(f"trim rejected at {where}: {problem}", step, code, pad, vin, readings)

        for name, value in (("pad", pad), ("input", vin)):
            if not isinstance(value, numbers.Real) or isinstance(value, bool):
                reject(f"{name} reading {value!r} is not a number")
            if not math.isfinite(value) or abs(value) >= OVERLOAD:
                reject(f"{name} reading {value!r} is not finite or is a meter overload")
            if not 0.0 <= value <= vdd:
                reject(f"{name} reading {value:.6g} V lies outside the rails (0 V to {vdd:g} V)")
        if abs(pad - vin) > window:
            reject(f"pad reading {pad:.6g} V is {1e3 * (pad - vin):+.3f} mV from the input "
                   f"{vin:.6g} V, beyond the {1e3 * window:g} mV window")

        readings.append(Reading(step, code, float(pad), float(vin)))
        return readings[-1].error

    try:
        code = 0
        for step, bit in enumerate(reversed(range(bits)), start=1):
            trial = code | 1 << bit
            if read(step, trial) + lsb / 2 > 0:
                code = trial

        residual = read(bits + 1, code)
        if abs(residual) > limit:
            last = readings[-1]
            raise TrimError(f"trim failed its verifying reading at code {code}: |Vpad - Vin| is "
                            f"{1e3 * abs(residual):.3f} mV, over the {1e3 * limit:g} mV limit",
                            last.step, code, last.pad, last.input, readings)
    except Exception:
        tester.set_code(None)
        raise

    return TrimResult(code, residual, tuple(readings))


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------
def worst_error(vin, vpad) -> float:
    """Largest |Vpad - Vin| over matched readings, in volts."""
    vin, vpad = np.asarray(vin), np.asarray(vpad)
    if vin.dtype.kind not in "iuf" or vpad.dtype.kind not in "iuf":
        raise ValueError(f"readings are not numbers: {vin.dtype} inputs, {vpad.dtype} pads")
    if vin.ndim != 1 or vin.shape != vpad.shape or vin.size == 0:
        raise ValueError(f"readings do not pair up: {vin.shape} inputs, {vpad.shape} pads")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vpad))):
        raise ValueError("readings hold a value that is not finite")
    return float(np.max(np.abs(vpad - vin)))
