import pytest

from pudrix import plots


def test_the_trimmed_code_comes_from_the_trim_log(tmp_path):
    folder = tmp_path / "trim" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("searching\ncode = 6\nf3db_10_mhz = 9.99\n")
    assert plots.trimmed_code([tmp_path], "tt") == 6
    (folder / "command.log").write_text("code = 6\ncode = 5\n")
    with pytest.raises(plots.PlotError):
        plots.trimmed_code([tmp_path], "tt")
    with pytest.raises(plots.PlotError):
        plots.trimmed_code([tmp_path], "fast_hot")


def test_a_table_without_its_columns_fails(tmp_path):
    path = tmp_path / "thd.csv"
    path.write_text("# generated\ncorner,amplitude_mvpp\ntt,400\n")
    with pytest.raises(plots.PlotError):
        plots.thd(path, tmp_path)
    path.write_text("corner,amplitude_mvpp,thd_dbc,source\ntt,400,loud,model\n")
    with pytest.raises(plots.PlotError):
        plots.thd(path, tmp_path)
    with pytest.raises(plots.PlotError):
        plots.ripple(tmp_path / "missing.csv", tmp_path)


def test_twenty_samples_of_ripple_are_drawn(tmp_path):
    path = tmp_path / "ripple.csv"
    lines = ["frequency_hz,rejection_db,range,source,analysis,sample"]
    for sample in range(1, 21):
        for label in ("20", "10"):
            lines += [f"{frequency},{50 + sample},{label},model,ac,{sample}" for frequency in (1e5, 1e6, 1e7)]
            lines.append(f"2e6,{48 + sample},{label},transistor,ac,{sample}")
    path.write_text("\n".join(lines) + "\n")
    plots.ripple(path, tmp_path)
    assert (tmp_path / "ripple.png").stat().st_size > 0
