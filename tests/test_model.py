# ----------------------------------------------------------------------------
# test_model.py : buffer model equations, fit and parameter checks
# ----------------------------------------------------------------------------
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from telvane import model
from telvane.model import Draw, ModelError, Parameters
from telvane.trim import LSB, trim

VDD      = 1.2
VIN      = np.round(np.arange(0.1, 1.1001, 0.01), 3)
HANDOVER = 0.9
UNITS    = (1.0, 2.0, 4.0, 8.0, 16.0, 32.0)
NOISE    = {"vin": [0.3, 0.6], "pairs": [30e-9, 30e-9], "r_ls": [115e-9, 110e-9],
            "sinks": [0.0, 120e-9], "rest": [15e-9, 15e-9]}


def synthetic(**change):
    """Both pairs with equal gm/ID, the tail moving linearly over 0.85 to 0.95 V."""
    x_n = np.clip((VIN - (HANDOVER - 0.05)) / 0.1, 0.0, 1.0)
    values = dict(corner="tt", vdd=VDD, temp=27.0, vin=VIN, x_p=1 - x_n, x_n=x_n,
                  gmid_p=np.full(VIN.size, 20.0), gmid_n=np.full(VIN.size, 20.0),
                  g_in=np.full(VIN.size, 90e-6), g_out=np.full(VIN.size, 90e-6),
                  shift_p=np.zeros(VIN.size), shift_n=np.zeros(VIN.size),
                  i_in=np.zeros(VIN.size), r_on=np.full(VIN.size, 20e3),
                  i_ref=np.full(VIN.size, 104 * 5e-9),
                  vos_p=2e-3, vos_n=-3e-3, cm_p=0.0, cm_n=0.0,
                  loss_low=0.0, loss_high=0.0, loss_width=0.02,
                  b_p=3.0, i_unit=5e-9, units=UNITS, noise=NOISE)
    values.update(change)
    return Parameters(**values)


def at(vin, table, value):
    """A copy of a table with one value at one input."""
    table = np.array(table, dtype=float)
    table[np.argmin(np.abs(VIN - vin))] = value
    return table


# ----------------------------------------------------------------------------
# Output error against common mode
# ----------------------------------------------------------------------------
def test_each_pair_alone_gives_its_own_offset():
    p = synthetic()
    assert model.output_error(p, 0.3) == pytest.approx(2e-3, abs=1e-9)
    assert model.output_error(p, 1.05) == pytest.approx(-3e-3, abs=1e-9)


def test_offsets_weighted_by_gm_share_in_the_handover():
    # At 0.9 V each pair holds half the tail. With the PMOS gm/ID twice the
    # NMOS one the PMOS pair holds two thirds of the gm.
    p = synthetic(gmid_p=np.full(VIN.size, 40.0))
    assert model.pmos_weight(p, 0.9) == pytest.approx(2 / 3)
    assert model.output_error(p, 0.9) == pytest.approx(2 / 3 * 2e-3 - 1 / 3 * 3e-3, abs=1e-9)

    swapped = synthetic(gmid_n=np.full(VIN.size, 40.0))
    assert model.output_error(swapped, 0.9) == pytest.approx(1 / 3 * 2e-3 - 2 / 3 * 3e-3, abs=1e-9)


def test_common_mode_slopes_about_their_references():
    p = synthetic(cm_p=1e-3, cm_n=-2e-3)
    assert model.output_error(p, 0.5) == pytest.approx(2e-3 + 0.2e-3, abs=1e-9)
    assert model.output_error(p, 1.1) == pytest.approx(-3e-3 - 2e-3 * 0.1, abs=1e-9)


def test_input_current_lowers_the_output():
    # 10 nA drawn through 10 kOhm and a 20 kOhm channel is 0.3 mV
    p = synthetic(i_in=np.full(VIN.size, 10e-9))
    assert model.source_drop(p, 0.3) == pytest.approx(0.3e-3)
    assert model.output_error(p, 0.3) == pytest.approx(1.7e-3, abs=1e-9)
    sourced = synthetic(i_in=np.full(VIN.size, -10e-9))
    assert model.output_error(sourced, 0.3) == pytest.approx(2.3e-3, abs=1e-9)


def test_shift_mismatch_acts_on_the_pmos_pair_only():
    # 1 mV more shift on the inp side lowers the PMOS gate on inp
    p = synthetic(shift_p=np.full(VIN.size, 0.401), shift_n=np.full(VIN.size, 0.400))
    assert model.output_error(p, 0.3) == pytest.approx(1e-3, abs=1e-9)
    assert model.output_error(p, 1.05) == pytest.approx(-3e-3, abs=1e-9)
    sample = Draw(shift=0.01)
    assert model.shift_mismatch(p, 0.3, sample) == pytest.approx(1e-3 + 0.00401, abs=1e-9)


def test_finite_loop_gain_scales_the_error():
    p = synthetic(g_out=np.full(VIN.size, 90e-6 * 1.01))
    assert model.output_error(p, 0.3) == pytest.approx(2e-3 / 1.01, rel=1e-9)


def test_end_losses_at_each_rail():
    p = synthetic(loss_low=-1e-3, loss_high=-2e-3, loss_width=0.02)
    assert model.end_loss(p, 0.1) == pytest.approx(-1e-3, rel=1e-6)
    assert model.end_loss(p, 0.12) == pytest.approx(-1e-3 / math.e, rel=1e-4)
    assert model.end_loss(p, 1.1) == pytest.approx(-2e-3, rel=1e-6)
    assert model.end_loss(p, 1.08) == pytest.approx(-2e-3 / math.e, rel=1e-4)


def test_tables_refuse_inputs_outside_the_sweep():
    with pytest.raises(ModelError):
        model.output_error(synthetic(), 0.05)
    with pytest.raises(ModelError):
        model.output_error(synthetic(), 1.15)


# ----------------------------------------------------------------------------
# Offset against trim code
# ----------------------------------------------------------------------------
def test_lsb_from_unit_current_and_gm():
    # 2 x 5 nA x 3 / 90 uS
    p = synthetic()
    assert model.lsb(p) == pytest.approx(1 / 3 * 1e-3)


def test_codes_move_the_offset_by_whole_lsbs():
    p = synthetic()
    step = model.lsb(p)
    base = model.offset(p, 32)
    assert model.offset(p, 33) - base == pytest.approx(-step)
    assert model.offset(p, 31) - base == pytest.approx(step)
    assert model.offset(p, 0) - base == pytest.approx(32 * step)
    assert model.offset(p, 63) - base == pytest.approx(-31 * step)


def test_correction_fades_with_the_reference():
    p = synthetic(i_ref=at(0.8, np.full(VIN.size, 104 * 5e-9), 26 * 5e-9))
    assert model.lsb(p, 0.8) == pytest.approx(model.lsb(p) / 4)
    shift = model.output_error(p, 0.8, 40) - model.output_error(p, 0.8, 32)
    assert shift == pytest.approx(-8 * model.lsb(p) / 4)


def test_a_bit_with_a_unit_too_many():
    # bit 5 with 33 units: code 32 sits one LSB lower and 31 to 32 is two LSBs
    p = synthetic()
    sample = Draw(units=(1.0, 2.0, 4.0, 8.0, 16.0, 33.0))
    step = model.lsb(p)
    assert model.offset(p, 32, sample=sample) - model.offset(p, 32) == pytest.approx(-step / 2)
    assert model.offset(p, 31, sample=sample) - model.offset(p, 32, sample=sample) == pytest.approx(2 * step)


@pytest.mark.parametrize("code", [-1, 64, 3.0, True, "32"])
def test_codes_outside_the_dac_fail(code):
    with pytest.raises(ModelError):
        model.offset(synthetic(), code)


def test_trim_through_the_model_finds_the_code():
    # offset of +2 mV at code 32 with an LSB of 0.28 mV: code 39 leaves 0.04 mV
    p = synthetic(i_unit=LSB / 2 * 90e-6 / 3)
    result = trim(model.ModelTester(p), supply_range=0, lsb=LSB)
    assert result.code == 39
    assert result.residual == pytest.approx(2e-3 - 7 * LSB, abs=1e-9)
    negative = synthetic(i_unit=LSB / 2 * 90e-6 / 3, vos_p=-2e-3)
    assert trim(model.ModelTester(negative), supply_range=0, lsb=LSB).code == 25


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def test_noise_adds_in_power():
    noise = {"vin": [0.3], "pairs": [30e-9], "r_ls": [40e-9], "sinks": [0.0], "rest": [0.0]}
    assert model.input_noise(synthetic(noise=noise)) == pytest.approx(50e-9)


def test_noise_takes_the_worse_level_in_either_order():
    low = {"pairs": 30e-9, "r_ls": 40e-9, "sinks": 0.0, "rest": 0.0}
    high = {"pairs": 30e-9, "r_ls": 40e-9, "sinks": 120e-9, "rest": 0.0}
    for first, second in ((low, high), (high, low)):
        noise = {"vin": [0.3, 0.6]}
        noise.update({group: [first[group], second[group]] for group in model.NOISE_GROUPS})
        assert model.input_noise(synthetic(noise=noise)) == pytest.approx(130e-9)


@pytest.mark.parametrize("noise", [{}, {"vin": [0.3], "pairs": [float("nan")], "r_ls": [1e-9],
                                        "sinks": [0.0], "rest": [0.0]},
                                   {"vin": [0.3], "pairs": ["30n"], "r_ls": [1e-9],
                                    "sinks": [0.0], "rest": [0.0]}])
def test_missing_or_garbled_noise_fails(noise):
    with pytest.raises((ModelError, KeyError)):
        model.input_noise(synthetic(noise=noise))


# ----------------------------------------------------------------------------
# Handover and comparison points
# ----------------------------------------------------------------------------
def test_handover_where_the_nmos_pair_holds_half():
    assert synthetic().handover == pytest.approx(HANDOVER)


def test_five_points_one_above_the_handover():
    points = model.comparison_points(synthetic())
    assert points.size == 5
    assert np.sum(points > HANDOVER) == 1
    assert points[0] == pytest.approx(0.1) and points[-1] == pytest.approx(VDD - 0.1)


# ----------------------------------------------------------------------------
# Fit from block-bench results
# ----------------------------------------------------------------------------
def bench_results(truth, units=UNITS):
    """What the block benches would report for a circuit that obeys the model."""
    gm_p = truth.x_p * truth.gmid_p * 2e-6
    gm_n = truth.x_n * truth.gmid_n * 2e-6
    w_p = model.pmos_weight(truth, VIN)
    vos_p, vos_n = model.pair_offsets(truth, VIN)
    vos = w_p * vos_p + (1 - w_p) * vos_n + model.end_loss(truth, VIN)
    g_in = truth.b_p * (gm_p + gm_n)
    core = {"vin": VIN, "i_tail_p": np.full(VIN.size, 4e-6), "i_pair_p": truth.x_p * 4e-6,
            "i_pair_n": truth.x_n * 4e-6, "gm_p": gm_p, "gm_n": gm_n, "g_in": g_in,
            "g_out": g_in, "i_out": vos * g_in, "shift_p": truth.shift_p,
            "shift_n": truth.shift_n, "i_in": truth.i_in, "i_ref": truth.i_ref}
    unit = truth.i_unit
    dac = {0: unit * (1 + sum(units))}
    for bit in range(model.BITS):
        dac[1 << bit] = dac[0] - 2 * unit * units[bit]
    noise = [{"vin": level, **{group: NOISE[group][index] for group in model.NOISE_GROUPS}}
             for index, level in enumerate(NOISE["vin"])]
    return core, truth.r_on, dac, noise


def test_fit_recovers_offsets_slopes_and_losses():
    truth = synthetic(gmid_p=np.full(VIN.size, 25.0), vos_p=1.5e-3, vos_n=-2e-3, cm_p=0.5e-3,
                      cm_n=-1e-3, loss_low=-0.4e-3, loss_high=-0.8e-3, loss_width=0.03)
    fitted = model.fit(*bench_results(truth), vdd=VDD, temp=27, corner="tt")
    for name in ("vos_p", "vos_n", "cm_p", "cm_n", "loss_low", "loss_high"):
        assert getattr(fitted, name) == pytest.approx(getattr(truth, name), abs=2e-6), name
    assert fitted.loss_width == pytest.approx(0.03, rel=1e-2)
    assert fitted.b_p == pytest.approx(3.0)
    assert fitted.gmid_p[0] == pytest.approx(25.0)
    assert np.max(np.abs(model.output_error(fitted, VIN) - model.output_error(truth, VIN))) < 1e-6


def test_fit_keeps_the_pairs_apart():
    truth = synthetic(vos_p=-1e-3, vos_n=4e-3)
    fitted = model.fit(*bench_results(truth), vdd=VDD, temp=27, corner="tt")
    assert fitted.vos_p == pytest.approx(-1e-3, abs=2e-6)
    assert fitted.vos_n == pytest.approx(4e-3, abs=2e-6)


def test_fit_reads_units_of_each_bit():
    for units in ((1.0, 2.0, 4.0, 8.0, 16.0, 33.0), (1.0, 2.0, 4.0, 8.0, 17.0, 32.0)):
        fitted = model.fit(*bench_results(synthetic(), units), vdd=VDD, temp=27, corner="tt")
        assert fitted.i_unit == pytest.approx(5e-9)
        assert np.allclose(fitted.units, units)


def test_fit_fails_on_a_missing_dac_code():
    core, ron, dac, noise = bench_results(synthetic())
    del dac[16]
    with pytest.raises(ModelError):
        model.fit(core, ron, dac, noise, vdd=VDD, temp=27, corner="tt")


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------
def test_parameters_round_trip(tmp_path):
    p = synthetic(cm_p=1e-3, loss_low=-1e-3)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(p.to_dict()))
    again = model.load(path)
    for vin in (0.1, 0.5, 0.9, 1.1):
        assert model.output_error(again, vin) == pytest.approx(model.output_error(p, vin))


@pytest.mark.parametrize("change", [
    {"vos_p": float("nan")}, {"vos_n": "1e-3"}, {"vdd": None}, {"units": [1, 2, 4, 8, 16]},
    {"units": [1, 2, 4, 8, 16, -32]}, {"x_p": [0.5] * 3}, {"i_in": [float("inf")] * VIN.size},
    {"vin": list(VIN[::-1])}, {"b_p": 0.0}])
def test_garbled_parameters_fail(change):
    data = synthetic().to_dict()
    data.update(change)
    with pytest.raises(ModelError):
        Parameters.from_dict(data)


def test_missing_parameter_fails():
    data = synthetic().to_dict()
    del data["g_out"]
    with pytest.raises(ModelError, match="g_out"):
        Parameters.from_dict(data)


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", "{\"vdd\": 1.2}"])
def test_unreadable_parameter_file_fails(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(ModelError):
        model.load(path)


def test_absent_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        model.load(tmp_path / "absent.json")


# ----------------------------------------------------------------------------
# Model bench helpers
# ----------------------------------------------------------------------------
def test_noise_generator_names():
    import model_bench

    names = {"onoise.m.xinput.xmp1.msky130_fd_pr__pfet_01v8_lvt": "xinput.xmp1",
             "onoise.m.xinput.xmp1.msky130_fd_pr__pfet_01v8_lvt.1overf": None,
             "onoise_r.xinput.xrlp2.rbody": "xinput.xrlp2",
             "onoise_r.xinput.xrlp2.rbody_thermal": None,
             "onoise_spectrum": None}
    for name, path in names.items():
        match = model_bench.GENERATOR.match(name)
        assert (match and (match.group(1) or match.group(2))) == path or (path is None and not match)
    assert model_bench.NOISE_GROUPS["pairs"].match("xinput.xmn2")
    assert not model_bench.NOISE_GROUPS["pairs"].match("xinput.xmpd")
    assert model_bench.NOISE_GROUPS["sinks"].match("xinput.xrsp")
    assert not model_bench.NOISE_GROUPS["r_ls"].match("xinput.xrdg")


def test_ramp_samples_at_the_levels_and_refuses_a_short_run():
    import model_bench

    levels = np.array([0.1, 0.2, 0.3])
    times = model_bench.RAMP_HOLD + (levels - 0.1) / model_bench.RAMP_RATE
    run = {"time": np.linspace(0, times[-1], 50), "x": np.linspace(0, 1, 50)}
    assert model_bench.sample(run, levels, ["x"])["x"][-1] == pytest.approx(1.0)
    short = {"time": run["time"][:25], "x": run["x"][:25]}
    with pytest.raises(model_bench.NgspiceError):
        model_bench.sample(short, levels, ["x"])
