import pytest

from pudrix import cellgm
from pudrix.measure import MeasureError
from test_model import write_cell


def test_cell_transconductance_in_microsiemens(tmp_path, command_bench):
    command_bench(lambda deck, name: write_cell(tmp_path))
    assert dict(cellgm.figures())["gm_us"] == pytest.approx(300, rel=1e-3)


def test_a_missing_sweep_fails(tmp_path, command_bench):
    command_bench(lambda deck, name: write_cell(tmp_path, skip=("forward",)))
    with pytest.raises(MeasureError):
        dict(cellgm.figures())
