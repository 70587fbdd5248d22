# ------------------------------------------------------------------
# test_spef.py    reader of the routed block's wire parasitics
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from identicalvoter.block import spef
from identicalvoter.block.spef import Connection, SpefError

ROOT  = Path(__file__).resolve().parent.parent
CASE  = ROOT / "tests" / "cases" / "ring3.spef"


def test_names_units_and_elements():
    nets = spef.read(CASE)
    assert sorted(nets) == ["ring[0]", "ring[1]", "ring[2]"]
    net = nets["ring[0]"]
    assert net.total == pytest.approx(3e-15)
    assert net.wire_capacitance == pytest.approx(3e-15)
    assert net.connections == [Connection("ring_0:Y", "O", "idv_mai3_1"),
                               Connection("ring_stage[1].inverter:A", "I", "idv_mai3_1")]
    assert net.resistors[1] == ("ring[0]:1", "ring_stage[1].inverter:A", pytest.approx(40.0))
    assert net.coupled == [("ring[0]:1", "ring[1]:1", pytest.approx(2e-16))]


def test_units_scale_the_values(tmp_path):
    path = tmp_path / "femto.spef"
    path.write_text(CASE.read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF").replace("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM"))
    net = spef.read(path)["ring[0]"]
    assert net.total == pytest.approx(3e-18)
    assert net.resistors[0][2] == pytest.approx(50e3)


@pytest.mark.parametrize("old, new, message", [
    ("2 *3:1 0.002\n", "2 *3:1 two\n", "'two' is no number"),
    ("*I *4:Y O *D idv_mai3_1", "*I *4:Y X *D idv_mai3_1", "cannot read the connection"),
    ("*I *5:A I *D idv_mai3_1", "*I *9:A I *D idv_mai3_1", r"\*9:A is not in the name map"),
    ("*C_UNIT 1 PF\n", "", "before the capacitance and resistance units"),
    ("1 *6:Y *3:1 20\n", "1 *6:Y *3:1 20 extra words\n", "cannot read"),
    ("*8 _0_\n", "*8\n", "cannot read the name map entry"),
])
def test_garbled_file_fails(tmp_path, old, new, message):
    path = tmp_path / "garbled.spef"
    text = CASE.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SpefError, match=message):
        spef.read(path)


def test_net_without_end_or_missing_file_fails(tmp_path):
    path = tmp_path / "cut.spef"
    text = CASE.read_text()
    path.write_text(text[:text.rindex("*END")])
    with pytest.raises(SpefError, match=r"net ring\[2\] has no \*END"):
        spef.read(path)
    with pytest.raises(SpefError, match="cannot be read"):
        spef.read(tmp_path / "missing.spef")
