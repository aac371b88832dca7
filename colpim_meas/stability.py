"""Loop gains of the stability bench by Tian's two injections at each break."""

import os

import numpy as np

from . import figures, raw
from .figures import MeasureError

# loop name, probe prefix in the deck, injection mode
LOOPS = (
    ("bias_vc", "bg", "single"),
    ("bias_vocm", "bo", "single"),
    ("fdcc_a_x_dm", "fa", "dm"),
    ("fdcc_a_x_cm", "fa", "cm"),
    ("fdcc_b_x_dm", "fb", "dm"),
    ("fdcc_b_x_cm", "fb", "cm"),
    ("att_v_cm", "av", "single"),
    ("ota_dm", "og", "dm"),
    ("cmfb", "oc", "single"),
    ("miller_dm", "om", "dm"),
)


def combine(plot, kind, prefix, mode):
    """Driver-side and load-side quantity of one run, combined over the probe's lines."""
    names = {
        "v_driver": "v(%s_l%s)",
        "v_load": "v(%s_j%s)",
        "i_driver": "i(vt_%s_%s)",
        "i_load": "i(vm_%s_%s)",
    }
    pattern = names[kind]
    plus = raw.vector(plot, pattern % (prefix, "p"))
    if mode == "single":
        return plus
    minus = raw.vector(plot, pattern % (prefix, "n"))
    return plus - minus if mode == "dm" else plus + minus


# input states, each run through every loop
STATES = ("zero", "full")


def loop_gain(folder, name, prefix, mode, state):
    voltage = raw.read(os.path.join(folder, "stab_%s_%s_v.raw" % (name, state)))
    current = raw.read(os.path.join(folder, "stab_%s_%s_i.raw" % (name, state)))
    if len(voltage) != 1 or len(current) != 1:
        raise MeasureError("stability raw files hold one plot each")
    voltage, current = voltage[0], current[0]
    frequency = np.real(raw.vector(voltage, "frequency"))
    if not np.array_equal(frequency, np.real(raw.vector(current, "frequency"))):
        raise MeasureError("the two injections of %s use different frequencies" % name)
    tv = -combine(voltage, "v_driver", prefix, mode) / combine(voltage, "v_load", prefix, mode)
    ti = combine(current, "i_driver", prefix, mode) / combine(current, "i_load", prefix, mode)
    return frequency, figures.tian_loop_gain(tv, ti)


# The TIA's input common mode follows its output through RF, a positive loop with a gain above one
# once the CMFB is opened, so the CMFB break is judged from -1 (see figures.phase_margin).
INNER_POSITIVE = {"cmfb"}


def run(folder):
    for state in STATES:
        for name, prefix, mode in LOOPS:
            frequency, gain = loop_gain(folder, name, prefix, mode, state)
            margin, crossover = figures.phase_margin(
                frequency, gain, inner_positive=name in INNER_POSITIVE)
            print("# %s at %s input: %.1f deg at %.3g MHz, %.1f dB at %.3g Hz" % (
                name, state, margin, crossover / 1e6, 20 * np.log10(abs(gain[0])), frequency[0]))
            print("phase_margin_deg = %.4g" % margin)
