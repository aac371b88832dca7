import os
import shutil
import subprocess

import numpy as np
import pytest

import rawfile
from colpim_meas import figures, raw

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.mark.parametrize("binary", [True, False])
def test_real_plot_reads_back(tmp_path, binary):
    time = np.linspace(0, 1e-6, 11)
    path = tmp_path / "t.raw"
    rawfile.write(path, {"time": time, "v(out)": 2 * time + 0.25}, binary=binary)
    plot = raw.read(path)[0]
    assert np.allclose(raw.vector(plot, "time"), time)
    assert np.allclose(raw.vector(plot, "V(OUT)"), 2 * time + 0.25)


@pytest.mark.parametrize("binary", [True, False])
def test_complex_plot_reads_back(tmp_path, binary):
    frequency = np.array([1e3, 1e4, 1e5]) + 0j
    response = np.array([1 + 0.5j, 0.5 - 0.25j, -0.1 + 0j])
    path = tmp_path / "a.raw"
    rawfile.write(path, {"frequency": frequency, "v(out)": response}, plotname="AC Analysis", binary=binary)
    plot = raw.read(path)[0]
    assert np.allclose(raw.vector(plot, "v(out)"), response)


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_file_fails(tmp_path, binary):
    path = tmp_path / "cut.raw"
    rawfile.write(path, {"time": np.arange(50.0), "v(out)": np.arange(50.0)}, binary=binary, truncate=20)
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_garbled_count_fails():
    with pytest.raises(raw.RawError, match="garbled"):
        raw.read(os.path.join(CASES, "garbled_header.txt"))


def test_short_variable_list_fails():
    with pytest.raises(raw.RawError):
        raw.read(os.path.join(CASES, "missing_vector_list.txt"))


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "t.raw"
    rawfile.write(path, {"time": np.arange(3.0), "v(out)": np.zeros(3)})
    with pytest.raises(raw.RawError, match="missing"):
        raw.vector(raw.read(path)[0], "v(outp)")


def test_non_finite_vector_fails(tmp_path):
    path = tmp_path / "t.raw"
    rawfile.write(path, {"time": np.arange(3.0), "v(out)": np.array([0.0, np.nan, 1.0])})
    with pytest.raises(raw.RawError, match="non-finite"):
        raw.vector(raw.read(path)[0], "v(out)")


def test_ngspice_files_give_the_rc_corner(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed by this test"
    shutil.copy(os.path.join(CASES, "rc_lowpass.sp"), tmp_path)
    subprocess.run([ngspice, "-b", "rc_lowpass.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    for name in ("rc_lowpass_binary.raw", "rc_lowpass_ascii.raw"):
        plot = raw.read(tmp_path / name)[0]
        corner = figures.bandwidth_3db(np.real(raw.vector(plot, "frequency")), raw.vector(plot, "v(out)"))
        assert corner == pytest.approx(5e6, rel=0.01)
