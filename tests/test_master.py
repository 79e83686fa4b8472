import numpy as np
import pytest

from pudrix import master
from pudrix.measure import MeasureError

VDD = 3.3
VCM = 2.4
UNIT = 12.5e-3
STEP = 0.8e-3
CENTRE = 36.5


def record(code, step=STEP, centre=CENTRE, tau=5e-9):
    """Four slots of a master whose plate voltage at the strobe is step (code - centre) at the mid preset."""
    time = np.arange(0, master.SLOTS * master.SLOT + 1e-12, 0.25e-9)
    level = np.where((time % (2 * master.SLOT)) < master.SLOT, VDD, 0.0)
    swap = VDD - level
    highp, lowp = 7.02 * UNIT, 6.98 * UNIT
    target = np.where(level > 0, -2 * highp, -2 * lowp)
    final = step * (code - centre) + target + 14 * UNIT
    phase = time % master.SLOT
    ramp = np.clip((phase - 100e-9) / 100e-9, 0, 1)
    settle = np.exp(-phase / tau)
    plates = np.where(phase < 100e-9, target + (final - target) * settle, target + (final - target) * ramp)
    decision = np.where(phase >= 300e-9, ((final > 0) != (swap > 0)) * VDD, 0.0)
    common = VCM + 0 * time
    for edge in master.WINDOW_EDGES:
        after = (phase >= edge) & (phase < edge + 50e-9)
        common[after] += 5e-3 * np.exp(-(phase[after] - edge) / 3e-9)
    return time, {
        "plus": VCM + plates / 2, "minus": VCM - plates / 2, "decision": decision, "flag": 0 * time,
        "level": level, "swap": swap, "master_current": 1.1e-3 + 0 * time, "comparator_current": 1e-4 + 0 * time,
        "highp": VCM + highp + 0 * time, "lowp": VCM + lowp + 0 * time, "highn": VCM - highp + 0 * time,
        "lown": VCM - lowp + 0 * time, "vcm": VCM + 3e-3 * (np.abs(phase - 250e-9) < 1e-9), "outp": common, "outn": common,
    }


def write(folder, code, **options):
    time, vectors = record(code, **options)
    columns = []
    for name in master.NAMES:
        columns += [time, vectors[name]]
    np.savetxt(folder / f"master_{code}.txt", np.column_stack(columns))


def figures(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return dict(master.figures())


def test_crossing_and_step(tmp_path, monkeypatch):
    for code in (34, 35, 36, 37, 38, 39):
        write(tmp_path, code)
    result = figures(tmp_path, monkeypatch)
    assert result["crossing_code"] == pytest.approx(CENTRE, abs=0.01)
    assert result["step_mv"] == pytest.approx(STEP * 1e3, rel=0.01)
    assert result["plate_36_mv"] == pytest.approx(-0.4, abs=0.01)
    assert result["decision_errors"] == 0
    assert result["flags"] == 0
    assert result["preset_settle_ns"] == pytest.approx(5e-9 * np.log(0.175 / 1e-4) * 1e9, rel=0.05)
    assert result["common_peak_mv"] == pytest.approx(5, rel=0.02)
    assert result["common_settle_ns"] == pytest.approx(3 * np.log(2.5), rel=0.1)
    assert result["vcm_kick_mv"] == pytest.approx(3)
    assert result["master_ma"] == pytest.approx(1.1)
    assert result["comparator_ua"] == pytest.approx(100)


def test_crossing_moves_with_the_plates(tmp_path, monkeypatch):
    for code in (30, 31, 32, 33):
        write(tmp_path, code, centre=31.25)
    assert figures(tmp_path, monkeypatch)["crossing_code"] == pytest.approx(31.25, abs=0.01)


def test_wrong_decisions_are_counted(tmp_path, monkeypatch):
    write(tmp_path, 36, step=6e-3)
    time, vectors = record(37, step=6e-3)
    vectors["decision"] = VDD - vectors["decision"]
    np.savetxt(tmp_path / "master_37.txt", np.column_stack([column for name in master.NAMES for column in (time, vectors[name])]))
    assert figures(tmp_path, monkeypatch)["decision_errors"] == 2


def test_codes_far_from_the_crossing_fail(tmp_path, monkeypatch):
    write(tmp_path, 30)
    write(tmp_path, 42)
    with pytest.raises(MeasureError, match="within 4 of the crossing"):
        figures(tmp_path, monkeypatch)


def test_a_slow_preset_reads_as_unsettled(tmp_path, monkeypatch):
    write(tmp_path, 36, tau=30e-9)
    write(tmp_path, 37, tau=30e-9)
    result = figures(tmp_path, monkeypatch)
    assert result["preset_settle_ns"] == pytest.approx(100)
    assert result["preset_error_uv"] > 100


def test_no_crossing_fails(tmp_path, monkeypatch):
    write(tmp_path, 30)
    write(tmp_path, 31)
    with pytest.raises(MeasureError, match="changes sign 0 times"):
        figures(tmp_path, monkeypatch)


def test_one_code_fails(tmp_path, monkeypatch):
    write(tmp_path, 36)
    with pytest.raises(MeasureError, match="at least two codes"):
        figures(tmp_path, monkeypatch)


def test_garbled_record_fails(tmp_path, monkeypatch):
    write(tmp_path, 36)
    (tmp_path / "master_37.txt").write_text("0 1 2\n0 nan 3\n")
    with pytest.raises(MeasureError):
        figures(tmp_path, monkeypatch)


def test_short_record_fails(tmp_path, monkeypatch):
    write(tmp_path, 36)
    time, vectors = record(37)
    keep = time < master.SLOT
    np.savetxt(tmp_path / "master_37.txt", np.column_stack([column for name in master.NAMES for column in (time[keep], vectors[name][keep])]))
    with pytest.raises(MeasureError, match="before its 2 slots"):
        figures(tmp_path, monkeypatch)
