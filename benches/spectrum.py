"""spectrum: a long record of seeded random words on the model, with its parameters from the block runs
at the corner; the output's power spectral density into the two 50 ohm loads, its 10 dB bandwidth and
its peak in 1 MHz against the mask's -41.3 dBm/MHz. These are model figures."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import model  # noqa: E402
from runner import RUN  # noqa: E402

WORDS = 160
SEED = 20261223
SAMPLE_S = 10e-12
STEP_S = 2e-12
# the mask's resolution bandwidth, and the segment that gives it
RESOLUTION_HZ = 1e6
LOAD_OHM = 50.0
MASK_DBM_MHZ = -41.3
START_S = 40e-9
SMOOTH_BINS = 21


def spectral_density(time, out):
    """One-sided PSD (W/Hz) of the power into both loads, out^2 / 100 ohm, averaged over 1 us Hann segments."""
    step = float(np.median(np.diff(time)))
    length = int(round(1.0 / RESOLUTION_HZ / step))
    count = len(out) // length
    if count < 4:
        raise measure.MeasureError(f"the record holds {count} segments of 1 us, fewer than 4")
    window = np.hanning(length)
    scale = 1.0 / (np.sum(window ** 2) / step)
    density = np.zeros(length // 2 + 1)
    for k in range(count):
        segment = out[k * length:(k + 1) * length]
        density += np.abs(np.fft.rfft((segment - segment.mean()) * window)) ** 2
    density *= 2.0 * scale / count / (2 * LOAD_OHM)
    return np.fft.rfftfreq(length, step), density


def bandwidth(frequency, density):
    """The edges (Hz) where the density, smoothed over SMOOTH_BINS bins, first falls 10 dB below its peak
    on either side of it."""
    smooth = np.convolve(density, np.ones(SMOOTH_BINS) / SMOOTH_BINS, mode="same")
    centre = int(np.argmax(smooth))
    below = np.nonzero(smooth < smooth[centre] / 10.0)[0]
    lower, upper = below[below < centre], below[below > centre]
    if len(lower) == 0 or len(upper) == 0:
        raise measure.MeasureError("the spectrum does not fall 10 dB on both sides of its peak")
    return frequency[lower[-1] + 1], frequency[upper[0] - 1]


def main():
    band, found = model.parameters_at_corner({0.0: "core"})
    trim, parameters = found[0.0]
    parameters["STEP_S"] = STEP_S
    stop = START_S + model.tx.SLOT_NS * 1e-9 * (16 * WORDS + 8)
    lines = model.settings(band, trim) + [
        f"localparam integer SEED = {SEED};", f"localparam integer WORDS = {WORDS};",
        f"localparam real RESET_S = 4.0e-9;", f"localparam real START_S = {START_S:.6e};",
        f"localparam real STOP_S = {stop:.6e};", f"localparam real SAMPLE_S = {SAMPLE_S:.6e};"]
    model.run_model("model_spectrum_tb", lines, parameters)
    time, columns = measure.load_wrdata(RUN / "model_spectrum.txt", ["out"])
    frequency, density = spectral_density(time, columns["out"])
    per_mhz = 10 * np.log10(np.maximum(density * RESOLUTION_HZ, 1e-30) / 1e-3)
    peak = int(np.argmax(per_mhz))
    low, high = bandwidth(frequency, density)
    np.savetxt(RUN / "psd.csv", np.column_stack([frequency, per_mhz]), delimiter=",",
               header="frequency_hz,psd_dbm_mhz", comments="")
    print(f"psd_peak_dbm_mhz = {per_mhz[peak]:.6g}")
    print(f"psd_margin_db = {MASK_DBM_MHZ - per_mhz[peak]:.6g}")
    print(f"peak_ghz = {frequency[peak] * 1e-9:.6g}")
    print(f"bw_10db_ghz = {(high - low) * 1e-9:.6g}")
    print(f"low_10db_ghz = {low * 1e-9:.6g}")
    print(f"high_10db_ghz = {high * 1e-9:.6g}")
    print(f"power_dbm = {10 * np.log10(np.trapezoid(density, frequency) / 1e-3):.6g}")
    print(f"band = {band}")
    print(f"trim = {trim}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"spectrum: {error}")
