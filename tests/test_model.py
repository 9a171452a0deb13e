# ----------------------------------------------------------------------------
# test_model.py: known answers for the column model and its readers
# ----------------------------------------------------------------------------
import math
from dataclasses import asdict, replace

import pytest

from ibara_column import crosstalk, model
from ibara_column.model import ModelError, Parameters
from ibara_column.ngspice import SimulationError


def plain(**changes):
    """A column of round numbers: 1 mS into 100 kOhm, no electrode loss, unity follower."""
    values = dict(temp_c=27.0, gm_s=1e-3, cin_f=10e-12, gate_g_s=0.0, gate_c_f=1e-30, g_rcol_s=5e-6,
                  g_legs_s=4e-6, g_cascode_s=1e-6, g_dac_s=1e-15, g_servo_s=0.0, g_buffer_s=0.0, c_col_f=1e-30,
                  buffer_gain=1.0, buffer_tau_s=1e-30, gm_hold_s=1e-4, c_hold_f=10e-12, gm_ota_s=3e-6,
                  lsb_a=100e-9, r0_row_ohm=1e12, r0_cal_ohm=1e12, dv1_dt=-2e-3, gate_supply=0.1,
                  noise_band_in_v=4e-6, noise_nyquist_out_v=1e-3, noise_wide_out_v=1e-3,
                  noise_cal_wide_out_v=1e-3)
    values.update(changes)
    return Parameters(**values)


# ---- gain ------------------------------------------------------------------------

def test_coupling_is_cin_against_the_gate():
    assert abs(model.coupling(1e3, 10e-12, 0.0, 1e-12, electrode=0)) == pytest.approx(10 / 11)
    assert abs(model.coupling(1e3, 10e-12, 0.0, 10e-12, electrode=0)) == pytest.approx(0.5)


def test_electrode_is_series_plus_parallel():
    assert model.electrode_impedance(1e-6).real == pytest.approx(728.18e3, rel=1e-6)
    assert abs(model.electrode_impedance(1e12)) == pytest.approx(3.18e3, rel=1e-4)


def test_gain_is_gm_times_r_out():
    p = plain()
    assert model.output_conductance(p) == pytest.approx(1e-5)
    # electrode in series with 10 pF against a tiny gate: the divider is unity to 1e-3
    assert model.gain_db(p) == pytest.approx(40.0, abs=0.01)
    assert model.gain_db(replace(p, gm_s=2e-3)) == pytest.approx(46.02, abs=0.01)
    assert model.gain_db(replace(p, buffer_gain=0.5)) == pytest.approx(33.98, abs=0.01)


def test_column_inverts():
    assert model.response(1e3, plain()).real < 0


# ---- settling ----------------------------------------------------------------------

def test_residual_of_one_and_two_poles():
    assert model.residual(100e-9, 50e-9, 0) == pytest.approx(math.exp(-2))
    assert model.residual(100e-9, 50e-9, 50e-9) == pytest.approx(3 * math.exp(-2))
    two = model.residual(340e-9, 50e-9, 10e-9)
    assert two == pytest.approx(model.residual(340e-9, 10e-9, 50e-9))
    assert math.exp(-340 / 50) < two < 1.3 * math.exp(-340 / 50)
    with pytest.raises(ModelError):
        model.residual(100e-9, 0, 0)


def test_isolation_from_share():
    assert model.isolation_db(0.01) == pytest.approx(40.0)
    assert model.isolation_db(0.005) == pytest.approx(46.02, abs=0.01)
    for share in (0.0, -0.01, 1.0, float("nan")):
        with pytest.raises(ModelError):
            model.isolation_db(share)


def test_crosstalk_reads_the_step_dependent_part():
    assert crosstalk.residual_share({"step_mv": 250.0, "step_part_mv": 0.5}) == pytest.approx(0.002)
    with pytest.raises(SimulationError):
        crosstalk.residual_share({"step_mv": 250.0})
    with pytest.raises(ModelError):
        crosstalk.residual_share({"step_mv": 2.0, "step_part_mv": 0.5})


# ---- servo and noise -------------------------------------------------------------------

def test_servo_correction():
    p = plain()
    assert model.hold_to_col(p) == pytest.approx(10.0)
    rate = 3e-6 * 10 / 10e-12
    assert model.servo_correction(p) == pytest.approx(1 - math.exp(-rate * model.WINDOW_S))
    assert model.WINDOW_S == pytest.approx(97.66e-9, rel=1e-3)


def test_window_share_of_row_16():
    # window 293 to 391 ns after the early select: tau (e^-293/tau - e^-391/tau) / 97.7 ns
    tau = 42.2e-9
    expected = tau * (math.exp(-292.97e-9 / tau) - math.exp(-390.63e-9 / tau)) / 97.66e-9
    assert model.window_share(tau) == pytest.approx(expected, rel=1e-3)
    assert 3.5e-4 < model.window_share(tau) < 4.0e-4
    # twice the time constant lets in some fifty times more
    assert model.window_share(2 * tau) > 40 * model.window_share(tau)
    with pytest.raises(model.ModelError):
        model.window_share(0.0)
    with pytest.raises(model.ModelError):
        model.window_share(tau, open_s=400e-9, close_s=300e-9)


def test_sampled_share_of_a_first_order_loop():
    assert model.sampled_share(0.125) == pytest.approx(0.2582, abs=1e-4)
    assert model.sampled_share(1.0) == pytest.approx(1.0)
    with pytest.raises(ModelError):
        model.sampled_share(0.0)


def test_hold_ktc():
    # kT/C of 10 pF at 27 C is 20.35 uV; COL sees it times sqrt(gain)
    p = plain()
    assert model.hold_noise_col(p) == pytest.approx(20.35e-6 * math.sqrt(10), rel=1e-3)
    assert model.hold_noise_col(replace(p, c_hold_f=2.5e-12)) == pytest.approx(2 * model.hold_noise_col(p))


def test_continuous_noise_adds_in_power():
    p = plain(noise_band_in_v=3e-6, noise_nyquist_out_v=1e-3, noise_wide_out_v=1e-3)
    parts = model.continuous_noise(p)
    assert parts["folded"] == 0.0
    rest = math.sqrt(parts["calibration_row"] ** 2 + parts["hold_ktc"] ** 2)
    assert parts["total"] == pytest.approx(math.hypot(3e-6, rest))
    folded = model.continuous_noise(replace(p, noise_wide_out_v=math.sqrt(2) * 1e-3))["folded"]
    assert folded == pytest.approx(1e-3 * math.sqrt(model.band_share()) / 100, rel=1e-3)


def test_band_rms_of_white_and_flicker():
    frequency = [10.0 * 10 ** (index / 8) for index in range(25)]
    assert model.band_rms(frequency, [1e-6] * 25, 10, 1e3) == pytest.approx(1e-6 * math.sqrt(990), rel=1e-9)
    flicker = [1e-6 / math.sqrt(f) for f in frequency]
    assert model.band_rms(frequency, flicker, 10, 1e3) == pytest.approx(1e-6 * math.sqrt(math.log(100)))
    with pytest.raises(ModelError):
        model.band_rms(frequency, [1e-6] * 25, 1, 1e3)
    with pytest.raises(ModelError):
        model.band_rms(frequency[::-1], [1e-6] * 25, 10, 1e3)
    with pytest.raises(ModelError):
        model.band_rms(frequency, [float("nan")] * 25, 10, 1e3)


# ---- offset, drift and supply ------------------------------------------------------------

def test_trim_step_and_offset():
    p = plain()
    assert model.trim_step(p) == pytest.approx(10e-3)
    assert model.offset_sigma_col(p, area_um2=100, avt_mv_um=5) == pytest.approx(0.5e-3 * 100)


def test_drift_follows_r0_times_c_in_both_orders():
    p = plain(dv1_dt=-2e-3, r0_row_ohm=1.1e12, r0_cal_ohm=1e12)
    tau = 1e12 * (10e-12 + 1e-30)
    assert model.gate_lag(p, 1e12) == pytest.approx(-2e-3 / 60 * tau)
    common, row = model.drift_col(p)
    assert common == pytest.approx(-2e-3 / 60 * tau * 100)
    assert row == pytest.approx(0.1 * common)
    _, swapped = model.drift_col(replace(p, r0_row_ohm=1e12, r0_cal_ohm=1.1e12))
    assert swapped == pytest.approx(-row)


def test_supply_reaches_the_row_less_the_gate_share():
    p = plain(gate_supply=0.1)
    assert model.supply_sensitivity(p) == pytest.approx(0.9, rel=1e-3)
    assert model.supply_sensitivity(replace(p, gate_supply=0.55)) == pytest.approx(0.45, rel=1e-3)


# ---- readers -------------------------------------------------------------------------------

def test_two_port_recovers_gm_and_admittance():
    gm, admittance = 1e-3, 1e-5 + 1e-7j
    drives = []
    for gate, col in ((1.0 + 0.1j, -100.0), (0.002, 1e5 + 3j)):
        drives.append((gm * gate + admittance * col, gate, col))
    found_gm, found_admittance = model.core_two_port(*drives)
    assert found_gm == pytest.approx(gm)
    assert found_admittance == pytest.approx(admittance)
    with pytest.raises(ModelError):
        model.core_two_port(drives[0], drives[0])


def test_core_port_needs_every_part():
    values = {f"input_{part}_{side}": 1.0 for part in "igc" for side in ("re", "im")}
    assert model.core_port(values, "input") == (1 + 1j, 1 + 1j, 1 + 1j)
    del values["input_g_im"]
    with pytest.raises(SimulationError):
        model.core_port(values, "input")


def test_parameters_refuse_missing_and_unphysical(tmp_path):
    good = asdict(plain())
    assert Parameters.from_figures(good) == plain()
    with pytest.raises(SimulationError):
        Parameters.from_figures({key: value for key, value in good.items() if key != "gm_s"})
    with pytest.raises(ModelError):
        Parameters.from_figures(good | {"c_hold_f": -1e-12})
    with pytest.raises(ModelError):
        Parameters.from_figures(good | {"g_buffer_s": 1e-5})
    path = tmp_path / "parameters.json"
    plain().save(path)
    assert Parameters.load(path) == plain()
    path.write_text("{ not json")
    with pytest.raises(ModelError):
        Parameters.load(path)
    with pytest.raises(ModelError):
        Parameters.load(tmp_path / "missing.json")


def test_rcol_line_is_taken_from_the_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt column_core VDD VSS COL\nX6 VSS COL VSS sky130_fd_pr__res_high_po_0p35 l=300\n"
                       ".ends column_core\n.subckt other A B\nX1 A COL B sky130_fd_pr__res_high_po l=5\n.ends\n")
    assert model.rcol_line(netlist) == "xrcol_copy 0 RCOL 0 sky130_fd_pr__res_high_po_0p35 l=300"
    netlist.write_text(".subckt column_core VDD VSS COL\n.ends column_core\n")
    with pytest.raises(ModelError):
        model.rcol_line(netlist)
    with pytest.raises(ModelError):
        model.rcol_line(tmp_path / "missing.spice")
