import subprocess

import numpy as np
import pytest

import rawfile
from mintree import raw


def test_real_plot_round_trip(tmp_path):
    path = tmp_path / "a.raw"
    time = np.linspace(0, 1e-9, 5)
    rawfile.write(path, "time", {"time": time, "v(a)": 2 * time, "v(b)": -time})
    plot = raw.read_one(path)
    assert plot.name == "Transient Analysis"
    assert np.allclose(plot.scale, time)
    assert np.allclose(plot["V(A)"], 2 * time)
    assert np.allclose(plot["v(b)"], -time)


def test_complex_plot_keeps_phase(tmp_path):
    path = tmp_path / "ac.raw"
    frequency = np.array([1.0, 10.0, 100.0])
    gain = np.array([1 + 1j, -2j, 3 - 0.5j])
    rawfile.write(path, "frequency", {"frequency": frequency, "loopgain": gain}, "AC Analysis")
    plot = raw.read_one(path)
    assert np.allclose(plot.scale, frequency)
    assert np.isrealobj(plot.scale)
    assert np.allclose(plot["loopgain"], gain)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "a.raw"
    rawfile.write(path, "time", {"time": np.arange(3.0), "v(a)": np.arange(3.0)})
    with pytest.raises(raw.RawError):
        raw.read_one(path)["v(b)"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "none.raw")


def test_cut_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    rawfile.write(path, "time", {"time": np.arange(100.0), "v(a)": np.arange(100.0)})
    path.write_bytes(path.read_bytes()[:-16])
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(b"Title: x\nNo. Variables: two\nBinary:\n")
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_ngspice_rc_time_constant(tmp_path):
    deck = tmp_path / "rc.cir"
    deck.write_text(
        "rc step\n"
        "v1 in 0 pwl(0 0 1n 0 1.001n 1)\n"
        "r1 in out 1k\n"
        "c1 out 0 1p\n"
        ".control\n"
        "tran 1p 6n\n"
        "set filetype=binary\n"
        "write rc.raw v(out) v(in)\n"
        ".endc\n.end\n")
    subprocess.run(["ngspice", "-b", "rc.cir"], cwd=tmp_path, check=True,
                   capture_output=True)
    plot = raw.read_one(tmp_path / "rc.raw")
    # one time constant after the step the output reaches 1 - 1/e
    value = np.interp(2.001e-9, plot.scale, plot["v(out)"])
    assert value == pytest.approx(1 - np.exp(-1), abs=0.01)
