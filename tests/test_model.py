import math
import os
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

# the benches read their run's settings from signoff at import
os.environ.setdefault("SIGNOFF_DIR", str(ROOT / "build"))
os.environ.setdefault("SIGNOFF_HEADER", "header.spice")
os.environ.setdefault("SIGNOFF_NETLIST", "cells.spice")
os.environ.setdefault("SIGNOFF_VDD", "1.2")

import measure  # noqa: E402
import model  # noqa: E402
import spectrum  # noqa: E402

CARRIER_HZ = 7.7e9


def tuning_curves(f_band, pull, centre, width, tank, slope, vtunes, vdd=1.2):
    shape = np.tanh((np.array(vtunes)[:, None] - vdd / 2 - centre) / width)
    frequencies = np.array(f_band)[None, :] / np.sqrt(1 + np.array(pull)[None, :] * shape)
    return frequencies, np.array(tank)[None, :] + np.array(slope)[None, :] * shape


TUNE_KNOWN = dict(f_band=[8.3e9, 7.9e9, 7.5e9, 7.2e9], pull=[-0.04, -0.036, -0.033, -0.03], centre=-0.3,
                  width=0.12, tank=[0.33, 0.36, 0.39, 0.42], slope=[0.03, 0.025, 0.02, 0.015])
TUNE_POINTS = [0.1, 0.3, 0.6, 1.1]


def test_tuning_fit_known_answer():
    frequencies, amplitudes = tuning_curves(vtunes=TUNE_POINTS, **TUNE_KNOWN)
    centre, width, f_band, pull, tank, slope = model.fit_tuning(TUNE_POINTS, 1.2, frequencies, amplitudes)
    assert centre == pytest.approx(-0.3, abs=0.006)
    assert width == pytest.approx(0.12, rel=0.05)
    assert f_band == pytest.approx(TUNE_KNOWN["f_band"], rel=1e-3)
    assert pull == pytest.approx(TUNE_KNOWN["pull"], rel=0.05)
    assert tank == pytest.approx(TUNE_KNOWN["tank"], rel=1e-3)
    assert slope == pytest.approx(TUNE_KNOWN["slope"], rel=0.05)


def test_tuning_fit_predicts_between_its_points():
    frequencies, _ = tuning_curves(vtunes=TUNE_POINTS, **TUNE_KNOWN)
    fitted = model.fit_tuning(TUNE_POINTS, 1.2, frequencies, np.full_like(frequencies, 0.4))
    between = [0.2, 0.45, 1.0]
    expected, _ = tuning_curves(vtunes=between, **TUNE_KNOWN)
    centre, width, f_band, pull, _, _ = fitted
    shape = model.tune_shape(np.array(between)[:, None], 1.2, centre, width)
    assert f_band[None, :] / np.sqrt(1 + pull[None, :] * shape) == pytest.approx(expected, rel=1e-3)


def test_tuning_fit_follows_vdd_through_the_varactor_bias():
    # the same varactor at vdd 1.08 V: its transition sits 60 mV lower in vtune
    frequencies, amplitudes = tuning_curves(vtunes=TUNE_POINTS, vdd=1.08, **TUNE_KNOWN)
    centre, _, _, _, _, _ = model.fit_tuning(TUNE_POINTS, 1.08, frequencies, amplitudes)
    assert centre == pytest.approx(-0.3, abs=0.006)


def test_tuning_fit_sign_of_the_slope():
    # f rising with vtune needs a negative pull; a swapped sign must come out swapped
    known = dict(TUNE_KNOWN, pull=[0.04, 0.036, 0.033, 0.03])
    frequencies, amplitudes = tuning_curves(vtunes=TUNE_POINTS, **known)
    _, _, _, pull, _, _ = model.fit_tuning(TUNE_POINTS, 1.2, frequencies, amplitudes)
    assert np.all(pull > 0)
    assert pull == pytest.approx(known["pull"], rel=0.05)


def restore_record(tau_s, held_v, falls, flip_ns=0.3):
    """a - b holding held_v at each fall, decaying with tau_s, its sign swapped where q moves, on a small
    carrier residue."""
    time = np.arange(0.0, falls[-1] + 2e-9, 1e-12)
    ab = 1e-7 * np.sin(2 * np.pi * CARRIER_HZ * time)
    for k, fall in enumerate(falls):
        after = (time >= fall) & (time < fall + 2e-9)
        held = held_v[k] * np.exp(-(time[after] - fall) / tau_s)
        held[time[after] >= fall + flip_ns * 1e-9] *= -0.4
        ab[after] += held
    return time, ab


def test_restore_known_answer():
    falls = [2e-9, 6e-9, 10e-9, 14e-9]
    time, ab = restore_record(0.106e-9, [0.05, -0.03, 0.08, -0.06], falls)
    assert model.fit_restore(time, ab, falls) == pytest.approx(0.106e-9, rel=0.02)
    time, ab = restore_record(0.212e-9, [0.05, -0.03, 0.08, -0.06], falls)
    assert model.fit_restore(time, ab, falls) == pytest.approx(0.212e-9, rel=0.02)


def test_restore_needs_a_decay():
    falls = [2e-9, 6e-9]
    time = np.arange(0.0, 9e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        model.fit_restore(time, 1e-3 * np.sin(2 * np.pi * CARRIER_HZ * time), falls)


def test_held_sample_known_answer():
    # a - b holds 0.7 of the quad's output as it stood 22 ps before each fall, then decays
    falls = [2.013e-9, 6.151e-9, 10.297e-9, 14.402e-9, 18.566e-9, 22.731e-9]
    time = np.arange(0.0, falls[-1] + 2e-9, 1e-12)

    def on(at):
        return 0.09 * np.sin(2 * np.pi * CARRIER_HZ * np.asarray(at) + math.radians(143.0))

    tau = 0.107e-9
    ab = np.zeros_like(time)
    for fall in falls:
        after = (time >= fall) & (time < fall + 2e-9)
        ab[after] = 0.7 * on(fall - 22e-12) * np.exp(-(time[after] - fall + 22e-12) / tau)
    delay, injection = model.fit_sample(time, ab, falls, on, tau)
    assert delay == pytest.approx(-22e-12, abs=1.5e-12)
    assert injection == pytest.approx(0.3, abs=0.02)
    # held with the opposite sign, no share of the quad's output fits
    with pytest.raises(measure.MeasureError):
        model.fit_sample(time, -ab, falls, on, tau)


def test_clock_feedthrough_known_answer():
    # triangles of 0.4 uV at edges that fall on spread tank phases read back as 0.4 uV
    time = np.arange(0.0, 90e-9, 1e-12)
    edges = 4.37e-9 * (np.arange(20) + 0.5)
    out = 0.4e-6 * model.kick(time, edges, model.FEED_EDGE_S)
    readings = model.feedthrough(time, np.sin(2 * np.pi * CARRIER_HZ * time), out, edges)
    per_volt = model.kick_reading(CARRIER_HZ, model.FEED_EDGE_S)
    assert float(np.median(readings)) / per_volt == pytest.approx(0.4e-6, rel=0.15)
    assert float(readings.max()) / per_volt < 0.4e-6 * 1.5


def test_clock_feedthrough_over_a_steady_carrier():
    # the same kicks on a steady 10 uV carrier, 25 times their reading, still read as 0.4 uV; the carrier
    # alone reads as no feedthrough
    time = np.arange(0.0, 90e-9, 1e-12)
    edges = 4.37e-9 * (np.arange(20) + 0.5)
    tank = np.sin(2 * np.pi * CARRIER_HZ * time)
    steady = 10e-6 * np.sin(2 * np.pi * CARRIER_HZ * time + 1.1)
    per_volt = model.kick_reading(CARRIER_HZ, model.FEED_EDGE_S)
    readings = model.feedthrough(time, tank, steady + 0.4e-6 * model.kick(time, edges, model.FEED_EDGE_S), edges)
    assert float(np.median(readings)) / per_volt == pytest.approx(0.4e-6, rel=0.15)
    assert float(model.feedthrough(time, tank, steady, edges).max()) / per_volt < 0.02e-6


def test_baseband_gain_known_answer():
    # an output that passes 0.65 of a held sample's baseband through the model's own chain
    step = 1e-12
    time = np.arange(0.0, 40e-9, step)
    tank = np.sin(2 * np.pi * CARRIER_HZ * time)
    falls = [5.03e-9, 13.31e-9, 21.67e-9, 30.02e-9]
    drive = np.zeros_like(time)
    for k, fall in enumerate(falls):
        after = (time >= fall) & (time < fall + 3e-9)
        drive[after] = (-1) ** k * 0.02 * np.exp(-(time[after] - fall) / 0.107e-9)
    grid, chained = model.chain(time, drive, 5.9e9, 0.98, 0.99e-9)
    out = np.interp(time, grid, 0.65 * chained)
    assert model.fit_baseband(time, tank, out, drive, falls, 5.9e9, 0.98, 0.99e-9) == pytest.approx(0.65, rel=0.02)
    # read against the wrong coupling, the gain comes out elsewhere
    assert model.fit_baseband(time, tank, out, drive, falls, 5.9e9, 0.49, 0.99e-9) > 0.7


def test_output_coupling_of_a_known_load():
    # 40 ohm a side from the driver: 80 ohm across the outputs at low frequency
    ratio, tau = model.coupling(80.0)
    assert ratio == pytest.approx(0.8)
    assert tau == pytest.approx(10e-12 * 90.0)


def test_spectral_density_holds_a_tone_power():
    step = 10e-12
    time = np.arange(0.0, 8e-6, step)
    amplitude = 0.03
    frequency, density = spectrum.spectral_density(time, amplitude * np.sin(2 * np.pi * 7.3e9 * time))
    total = np.trapezoid(density, frequency)
    # a tone of peak V into 50 ohm a side, the loads in series across it
    assert total == pytest.approx(amplitude ** 2 / 2 / 100.0, rel=0.02)
    assert frequency[np.argmax(density)] == pytest.approx(7.3e9, abs=2e6)


def test_spectral_density_of_white_noise():
    step = 10e-12
    rms = 0.01
    out = np.random.default_rng(3).normal(0.0, rms, 800000)
    frequency, density = spectrum.spectral_density(np.arange(len(out)) * step, out)
    expected = rms ** 2 / 100.0 / (0.5 / step)
    assert 10 * math.log10(np.mean(density[10:-10]) / expected) == pytest.approx(0.0, abs=0.3)


def test_spectral_density_needs_four_segments():
    time = np.arange(0.0, 3e-6, 10e-12)
    with pytest.raises(measure.MeasureError):
        spectrum.spectral_density(time, np.sin(2 * np.pi * 7e9 * time))


def test_bandwidth_of_a_known_shape():
    frequency = np.arange(0.0, 20e9, 1e6)
    # a Gaussian 10 dB down at 7.0 and 8.4 GHz
    sigma = 0.7e9 / math.sqrt(2 * math.log(10))
    density = np.exp(-((frequency - 7.7e9) ** 2) / (2 * sigma ** 2))
    low, high = spectrum.bandwidth(frequency, density)
    assert low == pytest.approx(7.0e9, abs=5e6)
    assert high == pytest.approx(8.4e9, abs=5e6)


def test_bandwidth_needs_both_skirts():
    frequency = np.arange(0.0, 20e9, 1e6)
    density = np.exp(-frequency / 30e9)
    with pytest.raises(measure.MeasureError):
        spectrum.bandwidth(frequency, density)
