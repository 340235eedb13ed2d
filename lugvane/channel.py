"""Package channel helpers: test decks, S21 files, loss and pulse response."""

import os
import warnings

import numpy as np

from lugvane.spice import SimulationError, run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHANNEL_FILE = os.path.join(ROOT, "spice", "channel.sp")

# one line of the pair: fine-line stripline in the package substrate
LENGTH = 6e-3
PERMITTIVITY = 3.4
LOSS_TANGENT = 0.02
IMPEDANCE = 50.0
DC_RESISTANCE = 6.0
SKIN = 23.67          # ohm per root GHz, sets 6.0 dB at 8 GHz
BULK_DELAY = 37e-12
LIGHT = 2.998e8

# pad and ESD at each end of each line, before cscale
PAD_CAPACITANCE = 120e-15

# line alone (near, far) and padded line (padnear, padfar), each between 50 ohm ports
FIXTURE = """\
vsource source 0 {stimulus}
rsource source near 50
xline near far line
rload far 0 50

vpadded padsource 0 {stimulus}
rpadsource padsource padnear 50
xpadnear padnear pad
xpadline padnear padfar line
xpadfar padfar pad
rpadload padfar 0 50
"""


def target_loss_db(freq):
    """Loss of the line that the ladder's branches were fitted to.

    The conductor term runs from the DC resistance to the skin effect's root-f rise.
    """
    freq = np.asarray(freq, dtype=float)
    conductor = np.sqrt(DC_RESISTANCE ** 2 + SKIN ** 2 * freq / 1e9) / (2 * IMPEDANCE)
    dielectric = np.pi * freq * np.sqrt(PERMITTIVITY) * LOSS_TANGENT * LENGTH / LIGHT
    return 20 / np.log(10) * (conductor + dielectric)


def deck(control, stimulus="dc 0 ac 2"):
    """Deck around one line, outside signoff, with its own control block.

    An AC amplitude of 2 makes v(far) equal to S21, since the ports are matched.
    """
    lines = [
        "channel fixture",
        ".param cscale=1",
        f".include {CHANNEL_FILE}",
        FIXTURE.format(stimulus=stimulus),
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(control, directory, stimulus="dc 0 ac 2"):
    return run(deck(control, stimulus), "channel", directory=directory)


def read_ac(path):
    """Frequency and complex values from wrdata of one complex AC vector."""
    if not os.path.isfile(path):
        raise SimulationError(f"no AC data file {path}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 3:
        raise SimulationError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                              "expected frequency, real and imaginary")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: values that are not finite")
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise SimulationError(f"{path}: frequencies do not rise")
    return freq, data[:, 1] + 1j * data[:, 2]


def loss_db_at(freq, s21, target):
    """Insertion loss in dB at target, interpolated in dB between sweep points."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(s21))
    if freq.size < 2 or freq.size != magnitude.size:
        raise ValueError("need at least two frequencies, one S21 each")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must rise")
    if not freq[0] <= target <= freq[-1]:
        raise ValueError(f"{target:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise ValueError("S21 must be finite and non-zero")
    return float(np.interp(target, freq, -20 * np.log10(magnitude)))


def filter_response(time, signal, freq, s21, delay=0.0):
    """Response of the swept network to signal, by FFT.

    The window must outlast the response, because the FFT wraps it round. Below
    the sweep the lowest gain is held, and above it S21 is zero. delay is taken
    out before interpolating and put back after, because a long line's phase
    winds faster than the sweep step can follow.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    freq = np.asarray(freq, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if time.size < 4 or time.size != signal.size:
        raise ValueError("need one sample for every time point")
    step = time[1] - time[0]
    if time[0] != 0 or step <= 0 or np.max(np.abs(np.diff(time) - step)) > 1e-6 * step:
        raise ValueError("time must be uniform and start at zero")
    if freq.size < 2 or freq.size != s21.size or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("need rising positive frequencies, one S21 each")

    bins = np.fft.rfftfreq(time.size, step)
    smooth = s21 * np.exp(2j * np.pi * freq * delay)
    response = np.interp(bins, freq, smooth.real) + 1j * np.interp(bins, freq, smooth.imag)
    response[bins < freq[0]] = np.abs(smooth[0])
    response[bins > freq[-1]] = 0
    response *= np.exp(-2j * np.pi * bins * delay)

    return np.fft.irfft(np.fft.rfft(signal) * response, time.size)
