import pytest

from pudrix import bench, thd

LOG = """\
vce xdut.xgin.xq7 1.02 0.31 0.42
vce xdut.xg12.xq5 0.61 0.35 0.36
vce xdut.xbuffer.xqp 1.25 0.55 0.74
"""


def test_the_extremes_and_their_devices(capsys):
    assert thd.vce_range(LOG) == (1.25, 0.31, 0.36)
    printed = capsys.readouterr().out
    assert "lowest collector-emitter voltage: xdut.xgin.xq7" in printed
    assert "at the operating point: xdut.xg12.xq5" in printed

    # the order of the lines does not matter
    assert thd.vce_range("".join(reversed(LOG.splitlines(keepends=True)))) == (1.25, 0.31, 0.36)


def test_a_missing_or_garbled_record_fails():
    for log in ("", "vce xdut.xgin.xq7 1.02 0.31\n", "vce xdut.xgin.xq7 1.02 nan? 0.4\n"):
        with pytest.raises(bench.BenchError):
            thd.vce_range(log)
