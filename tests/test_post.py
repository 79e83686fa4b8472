import math

import numpy as np
import pytest

from pudrix import post
from pudrix.measure import MeasureError


def write(path, scale, *vectors):
    columns = []
    for vector in vectors:
        columns.append(scale)
        if np.iscomplexobj(vector):
            columns += [vector.real, vector.imag]
        else:
            columns.append(vector)
    np.savetxt(path, np.column_stack(columns))


def figures(bench, folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return dict(post.BENCHES[bench]())


def test_function_gains(tmp_path, monkeypatch):
    time = np.arange(0, 2.5e-6, 0.5e-9)
    source = 0.1 * np.sin(2 * np.pi * 2e6 * time) + 0.1 * np.sin(2 * np.pi * 80e6 * time)
    output = 0.9 * 0.1 * np.sin(2 * np.pi * 2e6 * time - 0.2) + 0.03 * 0.1 * np.sin(2 * np.pi * 80e6 * time + 1)

    # the supply ramp and start-up, which the gains must leave out
    output = np.where(time < 1.4e-6, 0.3 * output + 0.5 * time / 1.4e-6, output)
    common = 2 * 1.6 * (1 - np.exp(-time / 0.2e-6))
    write(tmp_path / "function.txt", time, output, source, common)
    result = figures("function", tmp_path, monkeypatch)
    assert result["passband_db"] == pytest.approx(20 * math.log10(0.9), abs=0.01)
    assert result["stopband_db"] == pytest.approx(20 * math.log10(0.9 / 0.03), abs=0.05)

    # a common mode still 30 mV out at the start of the window voids the run
    common = 2 * 1.6 * (1 - np.exp(-(time - 1.5e-6) / 0.2e-6) * 0.03 / 1.6 * (time >= 1.5e-6))
    write(tmp_path / "function.txt", time, output, source, common)
    with pytest.raises(MeasureError):
        figures("function", tmp_path, monkeypatch)


def test_psrr_takes_the_worse_range(tmp_path, monkeypatch):
    for low, high in ((1e-3, 2e-3), (2e-3, 1e-3)):
        write(tmp_path / "psrr_20.txt", np.array([2e6]), np.array([low + 0j]))
        write(tmp_path / "psrr_10.txt", np.array([2e6]), np.array([1j * high]))
        result = figures("psrr", tmp_path, monkeypatch)
        assert result["rejection_db"] == pytest.approx(20 * math.log10(0.05 / 2e-3))


def test_startup_settling(tmp_path, monkeypatch):
    time = np.linspace(0, 40e-6, 4001)
    supply = np.minimum(time / 10e-6, 1) * 3.3
    outputs = 2 * 1.6 * (1 - np.exp(-np.maximum(time - 9e-6, 0) / 1e-6))
    current = -6.5e-3 * (1 - np.exp(-time / 2e-6))
    write(tmp_path / "startup.txt", time, supply, outputs, current)
    result = figures("startup", tmp_path, monkeypatch)
    assert result["idd_ma"] == pytest.approx(6.5, rel=1e-3)
    assert result["settle_us"] == pytest.approx(math.log(1.6 / 20e-3), rel=0.02)


def test_missing_files_fail(tmp_path, monkeypatch):
    for bench in post.BENCHES:
        with pytest.raises(MeasureError):
            figures(bench, tmp_path, monkeypatch)



def test_cell_loop_margin_takes_the_worst_sweep(tmp_path, monkeypatch):
    frequency = np.logspace(3, 9, 121)

    def write_sweeps(margins):
        with open(tmp_path / "cell_cmloop.txt", "w") as handle:
            for margin in margins:
                # crosses unity at exactly 10 MHz, where a delay leaves the given margin
                loop = 1e7 / (1j * frequency) * np.exp(-1j * np.radians(90 - margin) * frequency / 1e7)
                np.savetxt(handle, np.column_stack([frequency, -2 * loop.real, -2 * loop.imag]))

    for margins in ((60, 70, 52, 65), (75, 48, 80, 62)):
        write_sweeps(margins)
        assert figures("cell_cmloop", tmp_path, monkeypatch)["pm_deg"] == pytest.approx(min(margins), abs=0.5)

    write_sweeps((60, 70, 52))
    with pytest.raises(MeasureError):
        figures("cell_cmloop", tmp_path, monkeypatch)


def test_bias_loop_margins_by_loop_and_code(tmp_path, monkeypatch):
    frequency = np.logspace(3, 9, 121)
    for margins in ((60, 70, 52, 65), (75, 48, 80, 62)):
        with open(tmp_path / "biasloop.txt", "w") as handle:
            for margin in margins:
                # each loop crosses unity at 1 MHz, where a delay leaves the given margin
                loop = 1e6 / (1j * frequency) * np.exp(-1j * np.radians(90 - margin) * frequency / 1e6)
                columns = [frequency, -loop.real, -loop.imag]
                np.savetxt(handle, np.column_stack(columns + columns))
        result = figures("biasloop", tmp_path, monkeypatch)
        names = ["rail_code0_deg", "ie1_code0_deg", "rail_code63_deg", "ie1_code63_deg"]
        assert [result[name] for name in names] == pytest.approx(margins, abs=0.5)
        assert result["pm_deg"] == pytest.approx(min(margins), abs=0.5)
