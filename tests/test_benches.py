import numpy as np
import pytest

import rawfile
from colpim_meas import __main__ as cli
from colpim_meas import stability


def figures_printed(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        if line.startswith("#"):
            continue
        name, _, value = line.partition(" = ")
        values.setdefault(name, []).append(float(value))
    return values


def staircase(time, gain, output_cm=0.6, swap_current_port=False):
    dv = np.select([time < 3e-6, time < 7e-6], [0.0, 0.2], -0.2)
    di = np.select([time < 3e-6, time < 5e-6, time < 7e-6, time < 9e-6], [0.0, 0.2, -0.2, 0.2], -0.2)
    if swap_current_port:
        di = -di
    out = 0.003 + gain * dv * di
    return output_cm + out / 2, output_cm - out / 2


def write_function(path, gain, output_cm=0.6, swap=False, overdrive=0.2):
    time = np.linspace(0, 11e-6, 2201)
    outp, outn = staircase(time, gain, output_cm, swap)
    vectors = {"time": time, "v(outp)": outp, "v(outn)": outn}
    for index, (plus, minus) in enumerate((("xap", "xan"), ("xbp", "xbn")), start=1):
        vectors["v(xdut.xcore.xopen.g%d)" % index] = np.full_like(time, 0.8)
        vectors["v(xdut.xcore.%s)" % plus] = np.full_like(time, 0.31)
        vectors["v(xdut.xcore.%s)" % minus] = np.full_like(time, 0.29)
        vectors["v(@n.xmg%d_probe.nsg13_lv_nmos[vth])" % index] = np.full_like(time, 0.8 - 0.31 - overdrive)
    vectors["v(@n.xattv_probe.nsg13_lv_nmos[vds])"] = np.full_like(time, 0.25)
    vectors["v(@n.xattv_probe.nsg13_lv_nmos[vdss])"] = np.full_like(time, 0.17)
    rawfile.write(path / "function.raw", vectors)


def test_function_bench_gives_the_gain(tmp_path, capsys):
    write_function(tmp_path, 7.5)
    assert cli.main(["", "function", str(tmp_path)]) == 0
    values = figures_printed(capsys)
    assert values["product_gain"] == [pytest.approx(7.5, rel=1e-3)]
    assert values["output_cm_v"] == [pytest.approx(0.6), pytest.approx(0.6)]
    assert values["mg_overdrive_v"] == [pytest.approx(0.2)]
    assert values["att_v_pair_margin_v"] == [pytest.approx(0.08)]


def test_function_bench_catches_a_swapped_port(tmp_path, capsys):
    write_function(tmp_path, 7.5, swap=True)
    assert cli.main(["", "function", str(tmp_path)]) == 0
    assert figures_printed(capsys)["product_gain"] == [pytest.approx(-7.5, rel=1e-3)]


def test_function_bench_voids_the_gain_on_a_wrong_output_common_mode(tmp_path, capsys):
    write_function(tmp_path, 7.5, output_cm=0.8)
    assert cli.main(["", "function", str(tmp_path)]) == 0
    values = figures_printed(capsys)
    assert values["product_gain"] == [0.0]
    assert values["output_cm_v"][0] == pytest.approx(0.8)


def test_function_bench_fails_on_a_missing_file(tmp_path, capsys):
    assert cli.main(["", "function", str(tmp_path)]) == 1


def test_function_bench_fails_on_a_truncated_file(tmp_path, capsys):
    write_function(tmp_path, 7.5)
    blob = (tmp_path / "function.raw").read_bytes()
    (tmp_path / "function.raw").write_bytes(blob[:-100])
    assert cli.main(["", "function", str(tmp_path)]) == 1


def write_tone_bench(path, name, frequency, periods, amplitudes, starts, zero_window, full_window, full_scale=0.3):
    stop = max(full_window[1], max(starts) + periods / frequency)
    time = np.linspace(0, stop, 40001)
    out = np.zeros_like(time)
    for amplitude, start in zip(amplitudes, starts):
        inside = (time >= start - 1e-9) & (time <= start + periods / frequency)
        out += np.where(inside, amplitude * np.sin(2 * np.pi * frequency * time), 0.0)
    out += np.where(time >= zero_window[1] + 0.05e-6, full_scale, 0.0)
    rawfile.write(path / ("%s.raw" % name), {"time": time, "v(outp)": 0.6 + out / 2, "v(outn)": 0.6 - out / 2})


@pytest.mark.parametrize("amplitudes", [(0.003, 0.012), (0.012, 0.003)])
def test_feedthrough_takes_the_worse_port(tmp_path, capsys, amplitudes):
    write_tone_bench(tmp_path, "feedthrough", 100e3, 2, amplitudes, (10e-6, 40e-6), (61.4e-6, 61.9e-6), (63.5e-6, 64e-6))
    assert cli.main(["", "feedthrough", str(tmp_path)]) == 0
    assert figures_printed(capsys)["feedthrough_pct"] == [pytest.approx(4.0, rel=1e-3)]


@pytest.mark.parametrize("amplitudes", [(0.0006, 0.0015), (0.0015, 0.0006)])
def test_ripple_takes_the_worse_input_state(tmp_path, capsys, amplitudes):
    write_tone_bench(tmp_path, "ripple", 1e6, 4, amplitudes, (2e-6, 8e-6), (2e-6, 6e-6), (8e-6, 12e-6))
    assert cli.main(["", "ripple", str(tmp_path)]) == 0
    assert figures_printed(capsys)["ripple_pct"] == [pytest.approx(0.5, rel=2e-3)]


def test_offset_keeps_its_sign(tmp_path, capsys):
    time = np.linspace(0, 8e-6, 801)
    out = np.where(time < 4e-6, -0.015, 0.285)
    rawfile.write(tmp_path / "offset.raw", {"time": time, "v(outp)": 0.6 + out / 2, "v(outn)": 0.6 - out / 2})
    assert cli.main(["", "offset", str(tmp_path)]) == 0
    assert figures_printed(capsys)["offset_pct"] == [pytest.approx(-5.0, rel=1e-3)]


def write_loop(path, name, prefix, mode, loop, state):
    # a driver of gain a and output resistance r into a load z, seen through both injections
    frequency = np.logspace(2, 10, 161)
    z, r = 1e4, 1e3
    a = loop(frequency) * (z + r) / z
    for run in ("v", "i"):
        if run == "v":
            load = np.ones_like(frequency, dtype=complex)
            driver = -(a + r / z) * load
            i_load = load / z
            i_driver = -i_load
        else:
            i_load = np.ones_like(frequency, dtype=complex)
            node = i_load * z
            driver = load = node
            i_driver = (1 + a) * node / r
        vectors = {"frequency": frequency + 0j}
        lines = ["p"] if mode == "single" else ["p", "n"]
        for line in lines:
            sign = -1 if (line == "n" and mode == "dm") else 1
            scale = 0.5 if mode != "single" else 1.0
            vectors["v(%s_l%s)" % (prefix, line)] = sign * scale * driver
            vectors["v(%s_j%s)" % (prefix, line)] = sign * scale * load
            vectors["i(vt_%s_%s)" % (prefix, line)] = sign * scale * i_driver
            vectors["i(vm_%s_%s)" % (prefix, line)] = sign * scale * i_load
        rawfile.write(path / ("stab_%s_%s_%s.raw" % (name, state, run)), vectors, plotname="AC Analysis")


def two_pole(second):
    def loop(frequency):
        s = 1j * frequency
        return 1000 / ((1 + s / 10e3) * (1 + s / second))
    return loop


def test_stability_gives_each_loop_its_margin_in_each_state(tmp_path, capsys):
    # the full-scale state moves the second pole down, so a swap of the states shows
    for name, prefix, mode in stability.LOOPS:
        write_loop(tmp_path, name, prefix, mode, two_pole(20e6), "zero")
        write_loop(tmp_path, name, prefix, mode, two_pole(10e6), "full")
    assert cli.main(["", "stability", str(tmp_path)]) == 0
    margins = figures_printed(capsys)["phase_margin_deg"]
    count = len(stability.LOOPS)
    assert len(margins) == 2 * count
    # 20 MHz: crossing near 9.0 MHz with 65.5 degrees left; 10 MHz: near 7.9 MHz with 51.9
    for margin in margins[:count]:
        assert margin == pytest.approx(65.5, abs=1.0)
    for margin in margins[count:]:
        assert margin == pytest.approx(51.9, abs=1.0)


def test_stability_fails_when_a_loop_file_is_missing(tmp_path, capsys):
    assert cli.main(["", "stability", str(tmp_path)]) == 1


def test_stability_fails_without_the_full_scale_state(tmp_path, capsys):
    for name, prefix, mode in stability.LOOPS:
        write_loop(tmp_path, name, prefix, mode, two_pole(20e6), "zero")
    assert cli.main(["", "stability", str(tmp_path)]) == 1


def test_unknown_bench_is_refused(capsys):
    assert cli.main(["", "noise", "."]) == 2


def write_core_product(path, full_scale_ua, swap=False):
    time = np.linspace(0, 11e-6, 2201)
    dv = np.select([time < 3e-6, time < 7e-6], [0.0, 0.2], -0.2)
    di = np.select([time < 3e-6, time < 5e-6, time < 7e-6, time < 9e-6], [0.0, 0.2, -0.2, 0.2], -0.2)
    current = 0.4e-6 + full_scale_ua * 1e-6 * (dv / 0.2) * (di / 0.2) * (-1 if swap else 1)
    # 1 uA of common current on both lines, which the differential reading must drop
    vectors = {"time": time, "i(vzp)": 1e-6 + current, "i(vzn)": 1e-6 - current}
    rawfile.write(path / "core_product.raw", vectors)


def test_core_product_gives_the_full_scale_current(tmp_path, capsys):
    write_core_product(tmp_path, 2.1)
    assert cli.main(["", "core_product", str(tmp_path)]) == 0
    assert figures_printed(capsys)["z_full_scale_ua"] == [pytest.approx(2.1, rel=1e-3)]


def test_core_product_catches_a_swapped_port(tmp_path, capsys):
    write_core_product(tmp_path, 2.1, swap=True)
    assert cli.main(["", "core_product", str(tmp_path)]) == 0
    assert figures_printed(capsys)["z_full_scale_ua"] == [pytest.approx(-2.1, rel=1e-3)]


def test_core_product_fails_on_a_missing_current(tmp_path, capsys):
    time = np.linspace(0, 11e-6, 2201)
    rawfile.write(tmp_path / "core_product.raw", {"time": time, "i(vzp)": np.zeros_like(time)})
    assert cli.main(["", "core_product", str(tmp_path)]) == 1
