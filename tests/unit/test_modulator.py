# ---------------------------------------------------------------------------
# test_modulator.py
# Code readout, power and error of the whole-circuit runs
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from agrelta import levels, model, modulator, ngspice

VDD = 1.8
PERIOD = 1 / 3.2e6


def record(codes, vdd=VDD, points=20):
    """Synthetic wrdata columns holding one DOUT code per clock."""
    time = np.linspace(0, len(codes) * PERIOD, len(codes) * points, endpoint=False)
    clock = np.minimum((time / PERIOD).astype(int), len(codes) - 1)
    data = {"time": time}
    for bit in range(3):
        data[f"v(dout{bit})"] = vdd * ((np.asarray(codes)[clock] >> bit) & 1)
    return data


def test_codes_are_read_bit_by_bit():
    codes = [0, 1, 2, 4, 7, 6, 3, 5] * 20
    read = modulator.output_codes(record(codes), VDD, PERIOD)
    assert read.tolist() == codes


def test_an_unclear_bit_fails():
    data = record([5] * 160)
    data["v(dout2)"][-200:] = VDD / 2
    with pytest.raises(ngspice.SimulationError):
        modulator.output_codes(data, VDD, PERIOD)


def test_power_sums_supply_rails_and_bias():
    time = np.linspace(0, 1e-6, 101)
    data = {"time": time,
            "vdd#branch": np.full(time.size, -100e-6), "vrp#branch": np.full(time.size, -40e-6),
            "vrn#branch": np.full(time.size, 40e-6), "v(vrefp)": np.full(time.size, 1.4),
            "v(vrefn)": np.full(time.size, 0.4), "v(ibias)": np.full(time.size, 0.7)}
    expected = 100e-6 * 1.8 + 40e-6 * 1.4 - 40e-6 * 0.4 + 10e-6 * 0.7
    assert modulator.average_power(data, 1.8, 0.0) == pytest.approx(expected)


def test_power_is_averaged_after_the_start_only():
    time = np.linspace(0, 2e-6, 201)
    current = np.where(time < 1e-6, -1e-3, -100e-6)
    zero = np.zeros(time.size)
    data = {"time": time, "vdd#branch": current, "vrp#branch": zero, "vrn#branch": zero,
            "v(vrefp)": zero, "v(vrefn)": zero, "v(ibias)": zero}
    assert modulator.average_power(data, 1.0, 1e-6) == pytest.approx(100e-6, rel=1e-9)


def test_worst_error_in_both_orders():
    small, large = (0.5, 0.503), (-0.5, -0.508)
    assert modulator.worst_error([small, large]) == pytest.approx(0.008)
    assert modulator.worst_error([large, small]) == pytest.approx(0.008)


def test_worst_error_needs_values():
    with pytest.raises(ValueError):
        modulator.worst_error([])


def test_windowed_value_of_read_codes():
    codes = [5, 6] * 80
    value = levels.windowed_value(modulator.output_codes(record(codes), VDD, PERIOD))
    assert value == pytest.approx(4 / 7)


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / "run.data"
    path.write_text("time v(dout0)\n0 1 2\n")
    with pytest.raises((ngspice.SimulationError, ValueError)):
        ngspice.read_wrdata(path)
    empty = tmp_path / "empty.data"
    empty.write_text("")
    with pytest.raises((ngspice.SimulationError, ValueError)):
        ngspice.read_wrdata(empty)


def test_model_value_of_an_ideal_loop_is_its_input():
    for value in (0.5, -0.5, 0.1):
        assert modulator.model_value(model.ideal_loop(), value) == pytest.approx(value, abs=2e-3)


def test_model_value_follows_the_dac_gain():
    loop = model.ideal_loop()
    loop.dac_levels = loop.dac_levels * 1.01
    assert modulator.model_value(loop, 0.5) == pytest.approx(0.5 / 1.01, abs=2e-3)
