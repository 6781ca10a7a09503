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
SLOT_S = 1 / 120e6
TANK_V = 0.4


def held_record(gain, phase_deg, tau_s, signs, offset=2e-4):
    """A tank and an output that holds s K A sin(phase at the fall + theta) after each fall, decaying with
    tau_s, on a constant; the falls sit at spread tank phases."""
    time = np.arange(0.0, SLOT_S * (len(signs) + 1), 1e-12)
    tank = TANK_V * np.sin(2 * np.pi * CARRIER_HZ * time)
    out = np.full_like(time, offset)
    found, phases = [], []
    for k, sign in enumerate(signs):
        fall = SLOT_S * (k + 0.5) + 37e-12 * k
        phase = (2 * np.pi * CARRIER_HZ * fall) % (2 * np.pi)
        after = time >= fall
        out[after] += sign * gain * TANK_V * math.sin(phase + math.radians(phase_deg)) * np.exp(-(time[after] - fall) / tau_s)
        found.append({"rise": fall - 1e-9, "fall": fall})
        phases.append(phase)
    begin, end, _, _ = measure.phasors(time, tank, tank)
    return time, out, found, begin, end, np.array(phases)


def test_held_sample_known_answer():
    signs = [1.0, 1.0, -1.0, -1.0, 1.0, -1.0]
    time, out, found, begin, end, phases = held_record(0.01, -110.0, 0.8e-9, signs)
    gain, phase, tau = model.fit_hold(time, out, found, begin, end, signs, phases, TANK_V)
    assert gain == pytest.approx(0.01, rel=0.02)
    assert phase == pytest.approx(-110.0, abs=2.0)
    assert tau == pytest.approx(0.8e-9, rel=0.02)


def test_held_sample_sign_matters():
    signs = [1.0, 1.0, -1.0, -1.0, 1.0, -1.0]
    time, out, found, begin, end, phases = held_record(0.01, -110.0, 0.8e-9, signs)
    _, phase, _ = model.fit_hold(time, out, found, begin, end, [-sign for sign in signs], phases, TANK_V)
    assert abs((phase - (-110.0 + 180.0) + 180.0) % 360.0 - 180.0) < 2.0


def test_held_sample_needs_periods():
    signs = [1.0, -1.0]
    time, out, found, begin, end, phases = held_record(0.01, 0.0, 0.8e-9, signs)
    keep = time < found[0]["fall"] + 0.9e-9
    with pytest.raises(measure.MeasureError):
        model.fit_hold(time[keep], out[keep], found[:1], begin[end < time[keep][-1]], end[end < time[keep][-1]],
                       signs[:1], phases[:1], TANK_V)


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
