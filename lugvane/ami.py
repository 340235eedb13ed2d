"""The transmitter's AMI library through pyibis-ami, and its eye on the lane model's channel."""

import ctypes
import math
import os

import numpy as np
from pyibisami.ami.model import AMIModel, AMIModelInitializer
from scipy.signal import fftconvolve

from . import eye, lanemodel, model_params

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBRARY = os.path.join(ROOT, "build", "ibis", "lugvane_tx.so")
ROOT_NAME = "lugvane_tx"

# 125 samples a UI, the model wave's own step
SAMPLE = 0.5e-12
BITS_PER_CALL = 64

VIEW_KEYS = ("swing_mv", "edge_ps", "r_out_ohm", "r_fixture_ohm")
PACKAGE_KEYS = ("r_pkg_max", "l_pkg_max", "c_pkg_max")


class AmiError(RuntimeError):
    pass


def ffe_parameters(post_code, post_weight):
    return {"post_code": int(post_code), "post_weight": float(post_weight)}


class Transmitter:
    """The library loaded by pyibis-ami, with every refusal raised as AmiError."""

    def __init__(self, library=None):
        library = library or LIBRARY
        if not os.path.isfile(library):
            raise AmiError(f"{os.path.relpath(library, ROOT)} is not built (make ami)")
        try:
            self.model = AMIModel(library)
        except OSError as error:
            raise AmiError(f"{library} does not load: {error}") from None

        # pyibis-ami's initialize() and getWave() drop what AMI_Init and AMI_GetWave return,
        # so we wrap the bound functions to keep it.
        self.returned = {"AMI_Init": [], "AMI_GetWave": []}
        self.model._amiInit = self._keep("AMI_Init", self.model._amiInit)
        self.model._amiGetWave = self._keep("AMI_GetWave", self.model._amiGetWave)

    def _keep(self, name, function):
        function.restype = ctypes.c_long

        def call(*args):
            status = function(*args)
            self.returned[name].append(status)
            return status

        return call

    def init(self, impulse, sample_interval, bit_time, parameters, root_name=ROOT_NAME, row_size=None):
        """AMI_Init on one victim row; returns the row as the library hands it back."""
        initializer = AMIModelInitializer({"root_name": root_name, **parameters})
        initializer.sample_interval = sample_interval
        initializer.bit_time = bit_time
        initializer.channel_response = [float(value) for value in impulse]
        if row_size is not None:
            initializer.row_size = row_size
        self.returned["AMI_Init"].clear()

        # pyibis-ami divides by the samples a bit after AMI_Init returns, so a refusal of a
        # short bit comes back as ZeroDivisionError.
        trouble = None
        try:
            self.model.initialize(initializer)
        except ArithmeticError as error:
            trouble = error
        if self.returned["AMI_Init"] != [1]:
            message = (self.model.msg or b"").decode(errors="replace")
            raise AmiError(f"AMI_Init refused: {message or 'no message'}")
        if trouble is not None:
            raise AmiError(f"pyibis-ami failed after AMI_Init: {trouble}")
        return np.array(self.model.initOut[: initializer.row_size])

    def get_wave(self, wave, bits_per_call):
        """AMI_GetWave over the wave in blocks of whole bits."""
        wave = np.asarray(wave, dtype=float)
        if wave.size == 0:
            raise AmiError("no samples for AMI_GetWave")
        self.returned["AMI_GetWave"].clear()
        out, _, _ = self.model.getWave(wave, bits_per_call)
        calls = self.returned["AMI_GetWave"]
        if not calls or any(status != 1 for status in calls):
            raise AmiError(f"AMI_GetWave refused a block ({calls.count(1)} of {len(calls)} calls passed)")
        if out.size != wave.size:
            raise AmiError(f"AMI_GetWave returned {out.size} samples for {wave.size}")
        return out


def checked_view(view):
    """The IBIS figures that the AMI eye needs, each a positive number."""
    for key in VIEW_KEYS:
        value = view.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise AmiError(f"the IBIS view's {key} is {value!r}, not a positive number")
    return view


def read_params(params):
    with open(params) as handle:
        return model_params.parse_params(handle.read())


def model_driver_view(params, fixture_ohm=50.0):
    """IBIS figures of the lane model's own driver, and its post weight, from a parameter file.

    The model's swing is taken on the channel, so it is scaled to the fixture's load. Its pins
    carry the model's pad and no package.
    """
    values = read_params(params)
    termination = values["term_ohm"] * values["rscale"]
    far_path = termination + values["line_dc_resistance_ohm"]
    on_channel = termination * far_path / (termination + far_path)
    on_fixture = termination * fixture_ohm / (termination + fixture_ohm)
    view = {"swing_mv": values["drv_swing_post0_mv"] * on_fixture / on_channel, "edge_ps": values["drv_edge_ps"],
            "r_out_ohm": termination, "r_fixture_ohm": fixture_ohm,
            "c_comp_f": values["pad_cap_f"] * values["cscale"], **dict.fromkeys(PACKAGE_KEYS, 0.0)}
    weight = (values["drv_swing_post0_mv"] - values["drv_swing_post7_mv"]) / values["drv_swing_post0_mv"]
    return checked_view(view), weight


def driver_current(view):
    """Steered current that gives the IBIS swing into its reference load.

    On each pin the current sees the driver's own r_out beside the fixture, and a current I
    gives 4 I R peak to peak across the pair.
    """
    view = checked_view(view)
    load = view["r_out_ohm"] * view["r_fixture_ohm"] / (view["r_out_ohm"] + view["r_fixture_ohm"])
    return view["swing_mv"] * 1e-3 / (4 * load)


def near_end(params, view):
    """The driver's own share of C_comp, once the model's near pad is taken out of it.

    The model's channel puts its pad beside r_out at the near end, and that pad stands for the one
    in the IBIS C_comp, so C_comp must hold exactly one pad and the package must be empty. The
    driver's own share is left out of the channel, because the IBIS edge was taken with it on the pins.
    """
    values = read_params(params)
    pad = values["pad_cap_f"] * values["cscale"]
    for key in PACKAGE_KEYS:
        value = view.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != 0:
            raise AmiError(f"the IBIS view's {key} is {value!r}; the AMI eye has no package, so it must be 0")
    c_comp = view.get("c_comp_f")
    if isinstance(c_comp, bool) or not isinstance(c_comp, (int, float)) or not math.isfinite(c_comp):
        raise AmiError(f"the IBIS view's c_comp_f is {c_comp!r}, not a number")
    driver = c_comp - pad
    if not -1e-3 * pad <= driver < pad / 2:
        raise AmiError(f"C_comp of {c_comp * 1e15:.2f} fF does not hold the model's {pad * 1e15:.2f} fF pad "
                       "exactly once")
    return max(driver, 0.0)


def channel_impulse(params, view, work):
    """Impulse (V/s) of the IBIS driver's whole transition on the model's channel, and its first time.

    The stimulus steps by one unit for a transition from -I to +I, so the step is scaled by 2 I.
    """
    view = checked_view(view)
    near_end(params, view)
    work = os.path.abspath(work)
    out = os.path.join(work, "ami_step.txt")
    time, step = lanemodel.step_response(os.path.abspath(params), view["edge_ps"], view["r_out_ohm"], SAMPLE, out,
                                         work)
    if not np.allclose(np.diff(time), SAMPLE, rtol=1e-3):
        raise AmiError(f"{out} is not on a {SAMPLE * 1e12:g} ps grid")
    transition = 2 * driver_current(view) * step
    return time[0], np.diff(transition, prepend=0.0) / SAMPLE


def stimulus(bits, samples_per_bit):
    return np.repeat(np.asarray(bits, dtype=float) - 0.5, samples_per_bit)


def lane_wave(transmitter, impulse, start, bits, post_code, post_weight):
    """Far-end wave of the bits through AMI_GetWave and the channel, from the first bit's launch.

    As in the model's wave, the line has settled on zeros before the first bit, so zeros
    longer than the impulse lead the bits and are cut off again. One more bit, equal to the
    last, holds the line until the end of the last bit's UI.
    """
    samples_per_bit = round(eye.UI / SAMPLE)
    transmitter.init(impulse, SAMPLE, eye.UI, ffe_parameters(post_code, post_weight))

    bits = np.asarray(bits, dtype=int)
    lead = -(-impulse.size // samples_per_bit) + 1
    sent = np.concatenate((np.zeros(lead, dtype=int), bits, bits[-1:]))
    launched = transmitter.get_wave(stimulus(sent, samples_per_bit), BITS_PER_CALL)
    far = fftconvolve(launched, impulse)[: launched.size] * SAMPLE

    first = lead * samples_per_bit - round(start / SAMPLE)
    count = int(math.floor(bits.size * eye.UI / SAMPLE * (1 + 1e-12)))
    if first < 0 or first + count > far.size:
        raise AmiError(f"the AMI wave does not cover the {bits.size} bits")
    return np.arange(count) * SAMPLE, far[first: first + count]


def lane_eye(params, view, post_code, post_weight, sequence, work, library=None):
    """Eye of the sequence through the AMI library, measured as the model's eye is."""
    start, impulse = channel_impulse(params, view, work)
    transmitter = Transmitter(library or LIBRARY)
    time, vdiff = lane_wave(transmitter, impulse, start, sequence, post_code, post_weight)
    opening = eye.compared_eye(time, vdiff, sequence, 0.0)
    return {"eye_height_mv": opening["eye_height_mv"], "eye_width_ui": opening["eye_width_ui"]}
