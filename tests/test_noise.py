import math

import pytest

from pudrix import bench, noise

LOG = """\
onoise_total = 5.0000e-04
onoise_total_rinp = 1.0000e-05
onoise_total_rinp_thermal = 1.0000e-05
onoise_total_q.xdut.xgin.xq3a.qnpn13g2 = 3.0000e-04
onoise_total_q.xdut.xgin.xq3a.qnpn13g2_ic = 3.0000e-04
onoise_total_n.xdut.xg12.xr1a.nr1 = 9.0000e-04
onoise_total_n.xdut.xg12.xr1a.nr1_body thermal noise = 3.0000e-04
onoise_total_n.xdut.xg12.xr1a.nr1_end 1 resistance thermal noise = 4.0000e-04
onoise_total_q.xdut.xbuffer.xq1.qnpn13g2 = 2.0000e-05
"""


def test_a_device_counts_its_own_sources():
    whole, devices = noise.contributions(LOG)
    assert whole == pytest.approx(5e-4)
    assert devices["n.xdut.xg12.xr1a.nr1"] == pytest.approx(5e-4)
    assert devices["q.xdut.xgin.xq3a.qnpn13g2"] == pytest.approx(3e-4)
    assert len(devices) == 4


def test_devices_fall_into_their_groups():
    assert noise.group("n.xdut.xg12.xr1a.nr1") == "r1"
    assert noise.group("q.xdut.xgt3.xq5af.qnpn13g2") == "quad"
    assert noise.group("q.xdut.xgin.xq1b.qnpn13g2") == "input_pair"
    assert noise.group("q.xdut.xbuffer.xq1.qnpn13g2") == "buffer"
    assert noise.group("rinp") == "bench"
    with pytest.raises(bench.BenchError):
        noise.group("q.xdut.xgin.xunknown.qnpn13g2")


def test_a_log_without_totals_fails():
    with pytest.raises(bench.BenchError):
        noise.contributions("onoise_spectrum = 1e-9\n")
    with pytest.raises(bench.BenchError):
        noise.contributions(LOG.splitlines()[0])
