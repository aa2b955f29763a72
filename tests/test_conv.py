import pytest

from tanphi.conv import compile_logic
from tanphi.ngspice import SimulationError


def test_a_path_with_capitals_stops_before_the_logic_is_built(tmp_path):
    folder = tmp_path / "Run"
    folder.mkdir()
    with pytest.raises(SimulationError, match="no capitals"):
        compile_logic(folder, tmp_path)
    assert not (folder / "tanphi_digital.vvp").exists()
