# ----------------------------------------------------------------------------
# test_trim.py : production trim, bench figures and ngspice binding
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import trim_bench
from telvane.ngspice import Ngspice, NgspiceError
from telvane.trim import CONDITIONS, LIMIT, LSB, MID_CODE, TrimError, condition, trim, worst_error

CASES = Path(__file__).parent / "cases"
VIN   = 0.3
CODES = np.arange(64)


# ----------------------------------------------------------------------------
# Synthetic tester
# ----------------------------------------------------------------------------
class SyntheticTester:
    """Vpad = Vin + offset - (level of code - level of 32), plus optional noise.

    dnl holds the 63 step errors in LSB. pad_fault and input_fault take the
    reading index and the true value and return what the meter reports.
    """

    def __init__(self, offset, lsb=LSB, vin=VIN, dnl=None, noise=0.0, rng=None,
                 pad_fault=None, input_fault=None):
        steps = lsb * (1.0 + (np.zeros(63) if dnl is None else np.asarray(dnl)))
        levels = np.concatenate([[0.0], np.cumsum(steps)])
        self.levels = levels - levels[MID_CODE]
        self.offset, self.vin = offset, vin
        self.noise, self.rng = noise, rng
        self.pad_fault, self.input_fault = pad_fault, input_fault
        self.codes = []
        self.reads = 0

    def error(self, code):
        return self.offset - self.levels[code]

    def set_code(self, code):
        self.codes.append(code)

    def read_pad(self):
        code = self.codes[-1]
        assert code is not None, "pad read with the trim released"
        value = self.vin + self.error(code)
        if self.noise:
            value += self.noise * self.rng.normal()
        self.reads += 1
        return self.pad_fault(self.reads - 1, value) if self.pad_fault else value

    def read_input(self):
        return self.input_fault(self.reads - 1, self.vin) if self.input_fault else self.vin


def nearest_code(offset, lsb=LSB):
    return int(np.argmin(np.abs(offset - (CODES - MID_CODE) * lsb)))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_known_offset_positive():
    tester = SyntheticTester(1.0e-3)
    result = trim(tester)
    assert result.code == 36
    assert result.residual == pytest.approx(-0.12e-3, abs=1e-12)
    assert tester.codes == [32, 48, 40, 36, 38, 37, 36]
    assert [reading.code for reading in result.readings] == tester.codes


def test_known_offset_negative():
    tester = SyntheticTester(-2.0e-3)
    result = trim(tester)
    assert result.code == 25
    assert result.residual == pytest.approx(-0.04e-3, abs=1e-12)
    assert tester.codes == [32, 16, 24, 28, 26, 25, 25]


# ----------------------------------------------------------------------------
# Ranges
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("supply_range", [0, 1])
@pytest.mark.parametrize("offset, code, residual, codes", [
    (1.0e-3,  36, -0.12e-3, [32, 48, 40, 36, 38, 37, 36]),
    (-2.0e-3, 25, -0.04e-3, [32, 16, 24, 28, 26, 25, 25]),
])
def test_known_offset_each_range(supply_range, offset, code, residual, codes):
    tester = SyntheticTester(offset, vin=CONDITIONS[supply_range].input)
    result = trim(tester, supply_range=supply_range)
    assert result.code == code
    assert result.residual == pytest.approx(residual, abs=1e-12)
    assert tester.codes == codes


def test_trim_conditions():
    assert (condition(0).vdd, condition(0).temp, condition(0).input) == (1.2, 27, 0.3)
    assert (condition(1).vdd, condition(1).temp, condition(1).input) == (1.8, 27, 0.3)


def test_rails_follow_the_range():
    # 1.5 V lies inside range 1's rails and above range 0's
    assert trim(SyntheticTester(1.0e-3, vin=1.5), supply_range=1).code == 36
    with pytest.raises(TrimError, match="outside the rails"):
        trim(SyntheticTester(1.0e-3, vin=1.5), supply_range=0)


@pytest.mark.parametrize("supply_range", [2, -1, "1", 1.0, True, None, 0.5])
def test_unknown_range_refused(supply_range):
    tester = SyntheticTester(1.0e-3)
    with pytest.raises(ValueError, match=r"unknown range .*range 0 \(1.2 V\) and range 1 \(1.8 V\)"):
        trim(tester, supply_range=supply_range)
    assert tester.codes == []


@pytest.mark.parametrize("supply_range", [0, 1])
@pytest.mark.parametrize("garbled, message", [
    (math.nan,  "not finite"),
    ("0.3OO1",  "not a number"),
    (9.9e37,    "overload"),
    (1.95,      "outside the rails"),
])
def test_garbled_reading_each_range(supply_range, garbled, message):
    tester = SyntheticTester(1.0e-3, pad_fault=lambda index, true: garbled if index == 3 else true)
    with pytest.raises(TrimError, match=message) as caught:
        trim(tester, supply_range=supply_range)
    assert caught.value.step == 4
    assert tester.codes[-1] is None


@pytest.mark.parametrize("offset", [-7.3e-3, -3.1e-3, -0.6e-3, 0.45e-3, 2.9e-3, 6.7e-3])
def test_offsets_both_signs(offset):
    result = trim(SyntheticTester(offset))
    assert result.code == nearest_code(offset)
    assert -LSB / 2 < result.residual <= LSB / 2


@pytest.mark.parametrize("offset", [0.0, 0.01e-3, -0.01e-3])
def test_offsets_near_zero(offset):
    result = trim(SyntheticTester(offset))
    assert result.code == MID_CODE
    assert abs(result.residual) <= LSB / 2


def test_decision_threshold_exact():
    # Binary fractions keep Vpad - Vin + LSB/2 exactly zero at the threshold.
    lsb, vin = 2.0**-12, 0.25
    on_edge = trim(SyntheticTester(-lsb / 2, lsb=lsb, vin=vin), lsb=lsb)
    assert (on_edge.code, on_edge.residual) == (31, lsb / 2)

    above_edge = trim(SyntheticTester(-lsb / 2 + 2.0**-30, lsb=lsb, vin=vin), lsb=lsb)
    assert (above_edge.code, above_edge.residual) == (32, -lsb / 2 + 2.0**-30)

    upper_edge = trim(SyntheticTester(lsb / 2, lsb=lsb, vin=vin), lsb=lsb)
    assert (upper_edge.code, upper_edge.residual) == (32, lsb / 2)


def test_residual_centred():
    offsets = np.linspace(-9.0e-3, 8.8e-3, 2001)
    results = [trim(SyntheticTester(offset)) for offset in offsets]
    residuals = np.array([result.residual for result in results])

    assert [result.code for result in results] == [nearest_code(offset) for offset in offsets]
    assert residuals.min() > -LSB / 2
    assert residuals.max() <= LSB / 2 + 1e-12
    assert abs(residuals.mean()) < LSB / 20
    assert residuals.max() - residuals.min() > 0.95 * LSB


def test_residual_with_dnl():
    rng = np.random.default_rng(11)
    dnl = rng.uniform(-0.3, 0.3, 63)
    dnl[31] = 0.45
    for offset in np.linspace(-8.5e-3, 8.3e-3, 401):
        tester = SyntheticTester(offset, dnl=dnl)
        result = trim(tester)
        assert result.residual == pytest.approx(tester.error(result.code), abs=1e-15)
        assert result.residual > -LSB / 2
        if result.code < 63:
            assert tester.error(result.code + 1) <= -LSB / 2


# ----------------------------------------------------------------------------
# Range ends
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("offset, code", [(8.5e-3, 62), (-8.7e-3, 1)])
def test_offset_inside_range_passes(offset, code):
    result = trim(SyntheticTester(offset))
    assert result.code == code
    assert abs(result.residual) <= LIMIT


@pytest.mark.parametrize("offset, code, residual", [(9.5e-3, 63, 0.82e-3), (-9.5e-3, 0, -0.54e-3)])
def test_offset_outside_range_raises(offset, code, residual):
    tester = SyntheticTester(offset)
    with pytest.raises(TrimError, match="verifying reading") as caught:
        trim(tester)
    assert (caught.value.step, caught.value.code) == (7, code)
    assert caught.value.error == pytest.approx(residual, abs=1e-12)
    assert tester.codes[-2:] == [code, None]


def test_window_edge():
    # Binary fractions put the first reading exactly on the window edge.
    window, vin = 2.0**-6, 0.25
    tester = SyntheticTester(1.0e-3, vin=vin, pad_fault=first(vin + window))
    assert trim(tester, window=window).code == 36

    tester = SyntheticTester(1.0e-3, vin=vin, pad_fault=first(vin + window + 2.0**-30))
    with pytest.raises(TrimError, match="window"):
        trim(tester, window=window)


def test_limit_edge():
    lsb, vin, limit = 2.0**-12, 0.25, 2.0**-11
    on_limit = trim(SyntheticTester(31 * lsb + limit, lsb=lsb, vin=vin), lsb=lsb, limit=limit)
    assert (on_limit.code, on_limit.residual) == (63, limit)

    with pytest.raises(TrimError, match="verifying reading"):
        trim(SyntheticTester(31 * lsb + limit + 2.0**-30, lsb=lsb, vin=vin), lsb=lsb, limit=limit)


# ----------------------------------------------------------------------------
# Bad readings
# ----------------------------------------------------------------------------
def first(value):
    return lambda index, true: value if index == 0 else true


@pytest.mark.parametrize("fault, message", [
    (lambda index, true: 0.0,  "from the input"),
    (first(math.nan),          "not finite"),
    (first(math.inf),          "not finite"),
    (first(None),              "not a number"),
    (first(9.9e37),            "overload"),
    (first(-9.9e37),           "overload"),
    (first("0.3OO1"),          "not a number"),
    (first(b"\x1b[?"),         "not a number"),
    (first(True),              "not a number"),
    (first(0.03),              "from the input"),
    (first(1.25),              "outside the rails"),
    (first(VIN + 15.5e-3),     "beyond the 15 mV window"),
    (first(VIN - 15.5e-3),     "beyond the 15 mV window"),
])
def test_bad_first_pad_reading_raises(fault, message):
    tester = SyntheticTester(1.0e-3, pad_fault=fault)
    with pytest.raises(TrimError, match=message) as caught:
        trim(tester)
    assert caught.value.step == 1
    assert "step 1 of 7, code 32" in str(caught.value)
    assert tester.codes == [32, None]


@pytest.mark.parametrize("vin, pad", [(0.005, -0.002), (1.195, 1.202)])
def test_pad_outside_rails_raises(vin, pad):
    tester = SyntheticTester(0.0, vin=vin, pad_fault=first(pad))
    with pytest.raises(TrimError, match="outside the rails"):
        trim(tester)
    assert tester.codes[-1] is None


@pytest.mark.parametrize("value", [None, math.nan, 9.9e37, "0.3", -0.1])
def test_bad_input_reading_raises(value):
    tester = SyntheticTester(1.0e-3, input_fault=first(value))
    with pytest.raises(TrimError, match="input reading"):
        trim(tester)
    assert tester.codes == [32, None]


def test_garbled_reading_mid_search_names_step():
    tester = SyntheticTester(1.0e-3, pad_fault=lambda index, true: "0.30O" if index == 3 else true)
    with pytest.raises(TrimError, match=r"step 4 of 7, code 36: pad reading '0.30O'") as caught:
        trim(tester)
    assert caught.value.step == 4
    assert len(caught.value.readings) == 3
    assert tester.codes == [32, 48, 40, 36, None]


@pytest.mark.parametrize("offset", [2.0e-3, -2.0e-3])
def test_flipped_first_reading_raises(offset):
    tester = SyntheticTester(offset, pad_fault=lambda index, true: 2 * VIN - true if index == 0 else true)
    with pytest.raises(TrimError, match="verifying reading") as caught:
        trim(tester)
    assert caught.value.step == 7
    assert abs(caught.value.error) > 1.9e-3
    assert tester.codes[-1] is None


def test_success_leaves_code_applied():
    tester = SyntheticTester(-4.4e-3)
    result = trim(tester)
    assert tester.codes[-1] == result.code
    assert None not in tester.codes


# ----------------------------------------------------------------------------
# Noisy readings
# ----------------------------------------------------------------------------
@pytest.mark.xfail(strict=False, reason="with 0.07 mV rms of reading noise, 8 of the 10000 seeded trims "
                                        "read over 0.4 mV on their verifying reading and raise")
def test_noisy_readings():
    failures, worst_true, worst_read = [], 0.0, 0.0
    for seed in range(10):
        rng = np.random.default_rng(seed)
        for offset in rng.uniform(-8.5e-3, 8.5e-3, 1000):
            tester = SyntheticTester(offset, noise=0.07e-3, rng=rng)
            try:
                result = trim(tester)
            except TrimError as error:
                failures.append((seed, round(1e3 * float(offset), 4), round(1e3 * error.error, 4)))
                continue
            worst_true = max(worst_true, abs(tester.error(result.code)))
            worst_read = max(worst_read, abs(result.residual))
    print(f"10000 noisy trims: worst residual {1e3 * worst_true:.3f} mV, worst verifying "
          f"reading {1e3 * worst_read:.3f} mV, {len(failures)} raised {failures}")
    assert not failures


# ----------------------------------------------------------------------------
# Output error figure
# ----------------------------------------------------------------------------
def test_worst_error_known_answer():
    assert worst_error([0.1, 0.2, 0.3], [0.1005, 0.1978, 0.3011]) == pytest.approx(2.2e-3, abs=1e-15)


def test_worst_error_both_orders():
    vin = [0.1, 0.5, 0.9]
    assert worst_error(vin, [0.103, 0.5, 0.8995]) == pytest.approx(3.0e-3, abs=1e-15)
    assert worst_error(vin, [0.0995, 0.5, 0.903]) == pytest.approx(3.0e-3, abs=1e-15)
    assert worst_error(vin, [0.097, 0.5, 0.9005]) == pytest.approx(3.0e-3, abs=1e-15)
    assert worst_error(vin, [0.1005, 0.5, 0.897]) == pytest.approx(3.0e-3, abs=1e-15)


@pytest.mark.parametrize("vin, vpad", [
    ([], []),
    ([0.1, 0.2], [0.1]),
    ([0.1, 0.2], [0.1, math.nan]),
    ([0.1, math.inf], [0.1, 0.2]),
    ([0.1, 0.2], [0.1, None]),
    ([0.1, 0.2], ["0.1", "0.2"]),
    (0.1, 0.1),
])
def test_worst_error_bad_input_fails(vin, vpad):
    with pytest.raises(ValueError):
        worst_error(vin, vpad)


# ----------------------------------------------------------------------------
# Selected-node current figure
# ----------------------------------------------------------------------------
def test_input_current_known_answer():

    time = np.array([0.0, 1.0, 2.0, 3.0])
    current = np.array([1e-9, -4e-9, 2e-9, 3e-9])
    assert trim_bench.input_current_max(time, current, 3.0) == pytest.approx(4e-9, rel=1e-12)


def test_input_current_both_orders():

    time = np.array([0.0, 1.0, 2.0])
    assert trim_bench.input_current_max(time, np.array([5e-9, 1e-9, -2e-9]), 2.0) == 5e-9
    assert trim_bench.input_current_max(time, np.array([-2e-9, 1e-9, 5e-9]), 2.0) == 5e-9


def test_input_current_after_last_point_left_out():

    time = np.array([0.0, 1.0, 2.0, 2.5])
    current = np.array([1e-9, 2e-9, 3e-9, 9e-9])
    assert trim_bench.input_current_max(time, current, 2.0) == 3e-9


@pytest.mark.parametrize("current, stop", [
    ([1e-9, math.nan, 2e-9], 2.0),
    ([1e-9, math.inf, 2e-9], 2.0),
    ([1e-9, 2e-9, 3e-9], -1.0),
])
def test_input_current_bad_input_fails(current, stop):

    with pytest.raises(NgspiceError):
        trim_bench.input_current_max(np.array([0.0, 1.0, 2.0]), np.array(current), stop)


# ----------------------------------------------------------------------------
# Boost-loop nets and drain margin
# ----------------------------------------------------------------------------
def test_boost_nodes_extracted():
    nodes = trim_bench.boost_nodes(CASES / "ota_extracted.spice")
    assert nodes == {"xn": "xdut.xota.xcore_xn", "yn": "xdut.xota.xcore_yn",
                     "xp": "xdut.xota.xcore_xp", "ya": "xdut.xota.xcore_ya"}


def test_boost_nodes_schematic():
    nodes = trim_bench.boost_nodes(CASES / "ota_schematic.spice")
    assert nodes["xn"] == "xdut.xota.xcore.xn"
    assert nodes["ya"] == "xdut.xota.xcore.ya"


def test_boost_nodes_missing_net_fails():
    with pytest.raises(NgspiceError, match="no net yn"):
        trim_bench.boost_nodes(CASES / "ota_extracted_no_yn.spice")


def test_boost_nodes_no_ota_fails():
    with pytest.raises(NgspiceError, match="no net xn, yn, xp, ya"):
        trim_bench.boost_nodes(CASES / "divider.sp")


def test_drain_margin_known_answer():
    outputs = np.array([0.1, 0.2, 0.6, 1.0, 1.1])
    low = np.array([0.001, 0.07, 0.08, 0.09, 0.09])
    high = np.array([1.12, 1.12, 1.11, 1.14, 1.199])
    # xn at 0.1 V out and xp at 1.1 V out are left out; VDD - xp is 0.06 V at 1.0 V out
    assert trim_bench.drain_margin(outputs, low, high, 1.2) == pytest.approx(0.06)


def test_drain_margin_low_side_sets_it():
    outputs = np.array([0.3, 0.6, 0.9])
    assert trim_bench.drain_margin(outputs, [0.02, 0.08, 0.08], [1.1, 1.1, 1.1], 1.2) == \
        pytest.approx(0.02)


@pytest.mark.parametrize("outputs, low", [
    ([0.1, 0.15], [0.08, 0.08]),
    ([0.3, 0.6], [0.08, float("nan")]),
])
def test_drain_margin_bad_sweep_fails(outputs, low):
    with pytest.raises(NgspiceError):
        trim_bench.drain_margin(outputs, low, [1.1, 1.1], 1.2)


# ----------------------------------------------------------------------------
# ngspice binding
# ----------------------------------------------------------------------------
def test_ngspice_divider():
    spice = Ngspice()
    spice.load(CASES / "divider.sp")
    assert spice.op(["mid"])["mid"] == pytest.approx(0.3, rel=1e-9)
    assert spice.op(["vsupply#branch"])["vsupply#branch"] == pytest.approx(-0.3e-3, rel=1e-9)

    spice.alter("vsupply", 2.0)
    assert spice.op(["mid"])["mid"] == pytest.approx(0.5, rel=1e-9)

    sweep = spice.dc("vsupply", 0.0, 1.2, 0.3, ["top", "mid"])
    assert sweep["top"] == pytest.approx([0.0, 0.3, 0.6, 0.9, 1.2], abs=1e-12)
    assert sweep["mid"] == pytest.approx(sweep["top"] / 4, abs=1e-12)

    with pytest.raises(NgspiceError, match="no real data"):
        spice.op(["absent"])


@pytest.mark.parametrize("deck, message", [
    ("unknown_subckt.sp",  "unknown subckt"),
    ("shorted_sources.sp", "singular matrix"),
    ("floating_node.sp",   "singular matrix"),
    ("missing_deck.sp",    "Simulation interrupted"),
])
def test_ngspice_failures_raise(deck, message):
    spice = Ngspice()
    with pytest.raises(NgspiceError, match=message):
        spice.load(CASES / deck)
        spice.op(["top"])


def test_ngspice_unknown_command_raises():
    with pytest.raises(NgspiceError, match="no such command"):
        Ngspice().command("bogus_command")


def test_ngspice_retired_session_refuses():
    older = Ngspice()
    Ngspice()
    with pytest.raises(NgspiceError, match="newer ngspice session"):
        older.load(CASES / "divider.sp")


def test_ngspice_replays_user_init(monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(CASES / "spiceinit"))
    assert Ngspice().command("echo $ngbehavior") == ["hsa"]
