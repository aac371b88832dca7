"""Post-processing of the channel benches: python3 -m colpim_meas BENCH [RUN_FOLDER].

Reads the raw files that the bench deck wrote in its run folder ($SIGNOFF_DIR by default) and prints
each figure as 'name = value'. Any missing, truncated or garbled input ends with a non-zero exit."""

import os
import sys

import numpy as np

from . import figures, raw
from .figures import MeasureError

FULL_SCALE_INPUT = 0.2
WINDOWS = {
    "vc": (0.72, 0.88),
    "vxcm": (0.25, 0.35),
    "vocm": (0.57, 0.63),
    "att_v_cm": (0.72, 0.88),
    "output_cm": (0.57, 0.63),
}
GAIN_WINDOW = (4.5, 12.0)
MIN_OVERDRIVE = 0.10


def emit(name, value):
    print("%s = %.6g" % (name, value))


def differential(plot):
    return raw.vector(plot, "v(outp)") - raw.vector(plot, "v(outn)")


def common_mode(plot):
    return 0.5 * (raw.vector(plot, "v(outp)") + raw.vector(plot, "v(outn)"))


def single_plot(folder, name):
    plots = raw.read(os.path.join(folder, name))
    if len(plots) != 1:
        raise MeasureError("%s should hold one plot, not %d" % (name, len(plots)))
    return plots[0]


def full_scale(time, out, zero_window, full_window):
    value = figures.window_mean(time, out, *full_window) - figures.window_mean(time, out, *zero_window)
    if value <= 0:
        raise MeasureError("full-scale output %.4g V has the wrong sign" % value)
    return value


def overdrive(plot, windows):
    """Smallest triode overdrive against the higher of its two terminals, over settled windows."""
    time = raw.vector(plot, "time")
    worst = np.inf
    for gate, plus, minus, device in (("g1", "xap", "xan", "mg1"), ("g2", "xbp", "xbn", "mg2")):
        vth = raw.vector(plot, "v(@n.x%s_probe.nsg13_lv_nmos[vth])" % device)
        high = np.maximum(raw.vector(plot, "v(xdut.xcore.%s)" % plus), raw.vector(plot, "v(xdut.xcore.%s)" % minus))
        margin = raw.vector(plot, "v(xdut.xcore.xopen.%s)" % gate) - high - vth
        for window in windows:
            worst = min(worst, figures.window_mean(time, margin, *window))
    return worst


# Benches

def dc_surface(folder):
    plot = single_plot(folder, "dc_surface.raw")
    x = raw.vector(plot, "v(dv)")
    y = raw.vector(plot, "v(di)")
    if len(x) < 16:
        raise MeasureError("the surface holds only %d points" % len(x))
    emit("nonlinearity_pct", figures.nonlinearity_pct(x, y, differential(plot), FULL_SCALE_INPUT))


def ac_ports(folder):
    plots = raw.read(os.path.join(folder, "ac_ports.raw"))
    if len(plots) != 2:
        raise MeasureError("ac_ports.raw should hold the voltage-port and current-port plots")
    for plot in plots:
        emit("bandwidth_mhz", figures.bandwidth_3db(np.real(raw.vector(plot, "frequency")), differential(plot)) / 1e6)


def offset(folder):
    plot = single_plot(folder, "offset.raw")
    time, out = raw.vector(plot, "time"), differential(plot)
    zero = figures.window_mean(time, out, 3e-6, 3.9e-6)
    scale = full_scale(time, out, (3e-6, 3.9e-6), (7e-6, 8e-6))
    emit("offset_pct", 100.0 * zero / scale)


def worst_tone(folder, bench, frequency, periods, starts, zero_window, full_window):
    """The larger of two tone amplitudes in %FS, with full scale from the same run."""
    plot = single_plot(folder, bench + ".raw")
    time, out = raw.vector(plot, "time"), differential(plot)
    scale = full_scale(time, out, zero_window, full_window)
    amplitudes = [figures.tone_amplitude(time, out, frequency, start, periods) for start in starts]
    return 100.0 * figures.worst(amplitudes, "max") / scale


def feedthrough(folder):
    emit("feedthrough_pct", worst_tone(folder, "feedthrough", 100e3, 2, (10e-6, 40e-6),
                                       (61.4e-6, 61.9e-6), (63.5e-6, 64e-6)))


def ripple(folder):
    emit("ripple_pct", worst_tone(folder, "ripple", 1e6, 4, (2e-6, 8e-6), (2e-6, 6e-6), (8e-6, 12e-6)))


def power(folder):
    plot = single_plot(folder, "power.raw")
    time = raw.vector(plot, "time")
    supply = raw.vector(plot, "v(vdd)") * -raw.vector(plot, "i(vdd)")
    emit("power_uw", figures.window_mean(time, supply, 4e-6, 4.9e-6) * 1e6)


def function(folder):
    plot = single_plot(folder, "function.raw")
    time, out, cm = raw.vector(plot, "time"), differential(plot), common_mode(plot)
    states = {"zero": (2.4e-6, 2.9e-6), "pp": (4.4e-6, 4.9e-6), "pm": (6.4e-6, 6.9e-6),
              "mp": (8.4e-6, 8.9e-6), "mm": (10.4e-6, 10.9e-6)}
    level = {name: figures.window_mean(time, out, *window) for name, window in states.items()}
    gain = figures.product_gain(level["pp"], level["pm"], level["mp"], level["mm"], FULL_SCALE_INPUT)
    output_cm = [figures.window_mean(time, cm, *states[name]) for name in ("zero", "pp")]
    low, high = WINDOWS["output_cm"]
    if any(not low <= value <= high for value in output_cm):
        print("# output common mode %s V lies outside %g to %g V, so the gain is void" % (output_cm, low, high))
        gain = 0.0
    emit("product_gain", gain)
    for value in output_cm:
        emit("output_cm_v", value)
    emit("mg_overdrive_v", overdrive(plot, [states[name] for name in ("pp", "pm", "mp", "mm")]))
    margin = raw.vector(plot, "v(@n.xattv_probe.nsg13_lv_nmos[vds])") - raw.vector(plot, "v(@n.xattv_probe.nsg13_lv_nmos[vdss])")
    emit("att_v_pair_margin_v", figures.window_mean(time, margin, *states["pp"]))


def levels(folder):
    plot = single_plot(folder, "levels.raw")
    time = raw.vector(plot, "time")
    window = (2e-6, 3e-6)
    emit("vc_v", figures.window_mean(time, raw.vector(plot, "v(xdut.vc)"), *window))
    emit("vxcm_v", figures.window_mean(time, raw.vector(plot, "v(xdut.xcore.xopen.vxcm)"), *window))
    emit("vocm_v", figures.window_mean(time, raw.vector(plot, "v(xdut.vocm)"), *window))
    emit("mg_overdrive_v", overdrive(plot, [window]))


STARTUP_RUNS = (("with", 5e-6), ("after", 15.01e-6), ("before", 5e-6))


def core_product(folder):
    """Four-quadrant differential Z current of the core into the TIA, positive for the right sign."""
    plot = single_plot(folder, "core_product.raw")
    time = raw.vector(plot, "time")
    current = 0.5 * (raw.vector(plot, "i(vzp)") - raw.vector(plot, "i(vzn)"))
    states = {"pp": (4.4e-6, 4.9e-6), "pm": (6.4e-6, 6.9e-6), "mp": (8.4e-6, 8.9e-6), "mm": (10.4e-6, 10.9e-6)}
    level = {name: figures.window_mean(time, current, *window) for name, window in states.items()}
    gain = figures.product_gain(level["pp"], level["pm"], level["mp"], level["mm"], FULL_SCALE_INPUT)
    emit("z_full_scale_ua", gain * FULL_SCALE_INPUT ** 2 * 1e6)


def startup(folder):
    plot = single_plot(folder, "startup.raw")
    time = raw.vector(plot, "time")
    for prefix, start in STARTUP_RUNS:
        out = raw.vector(plot, "v(%s_outp)" % prefix) - raw.vector(plot, "v(%s_outn)" % prefix)
        final = float(out[-1])
        nodes = {
            "vc": raw.vector(plot, "v(x%s.vc)" % prefix),
            "vxcm": raw.vector(plot, "v(x%s.xcore.xopen.vxcm)" % prefix),
            "vocm": raw.vector(plot, "v(x%s.vocm)" % prefix),
            "att_v_cm": 0.5 * (raw.vector(plot, "v(x%s.xcore.xopen.g1)" % prefix) + raw.vector(plot, "v(x%s.xcore.xopen.g2)" % prefix)),
            "output_cm": 0.5 * (raw.vector(plot, "v(%s_outp)" % prefix) + raw.vector(plot, "v(%s_outn)" % prefix)),
        }
        faults = [name for name, wave in nodes.items() if not WINDOWS[name][0] <= wave[-1] <= WINDOWS[name][1]]
        gain = final / FULL_SCALE_INPUT ** 2
        if not GAIN_WINDOW[0] <= gain <= GAIN_WINDOW[1]:
            faults.append("gain %.3g" % gain)
        vth = raw.vector(plot, "v(@n.x%s_mg2_probe.nsg13_lv_nmos[vth])" % prefix)
        high = np.maximum(raw.vector(plot, "v(x%s.xcore.xbp)" % prefix), raw.vector(plot, "v(x%s.xcore.xbn)" % prefix))
        drive = raw.vector(plot, "v(x%s.xcore.xopen.g2)" % prefix)[-1] - high[-1] - vth[-1]
        if drive < MIN_OVERDRIVE:
            faults.append("overdrive %.3g V" % drive)
        try:
            settle = figures.settle_time(time, out, final, 0.01 * abs(final), start) * 1e6
        except MeasureError as error:
            faults.append(str(error))
        if faults:
            print("# start-up %s: %s" % (prefix, ", ".join(faults)))
            settle = 1000.0
        emit("settle_us", settle)


BENCHES = {
    "dc_surface": dc_surface,
    "ac_ports": ac_ports,
    "offset": offset,
    "feedthrough": feedthrough,
    "ripple": ripple,
    "power": power,
    "function": function,
    "startup": startup,
    "levels": levels,
    "core_product": core_product,
}


def main(argv):
    from . import stability
    benches = dict(BENCHES, stability=stability.run)
    if len(argv) not in (2, 3) or argv[1] not in benches:
        print("usage: python3 -m colpim_meas {%s} [RUN_FOLDER]" % ",".join(sorted(benches)), file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        benches[argv[1]](folder)
    except (MeasureError, raw.RawError) as error:
        print("colpim_meas %s: %s" % (argv[1], error), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
