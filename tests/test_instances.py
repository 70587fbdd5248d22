# ------------------------------------------------------------------
# test_instances.py    project instances kept from synthesis to routing
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from identicalvoter.block import instances
from identicalvoter.block.instances import InstanceError

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELLS = {"idv_dfftmr_1", "idv_mai3_1", "idv_maj3_1", "idv_tfilt_s_1"}


def compare(routed):
    return instances.differences(instances.instances(CASES / "block_synthesised.v", "case_block"),
                                 instances.instances(CASES / routed, "case_block"), CELLS)


def run(routed):
    return instances.main([str(CASES / "block_synthesised.v"), str(CASES / routed),
                           "--liberty", str(ROOT / "lib" / "tt" / "identicalvoter_tt.lib"), "--top", "case_block"])


# ------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------

def test_escaped_names_and_attributes_are_read():
    found = instances.instances(CASES / "block_synthesised.v", "case_block")
    assert found == {"vote": "idv_maj3_1", "chain_stage[0].register": "idv_dfftmr_1",
                     "filter": "idv_tfilt_s_1", "_4_": "sg13g2_buf_1"}


def test_kit_cells_added_by_the_flow_are_no_difference():
    before, found = compare("block_routed.v")
    assert (len(before), found) == (3, [])
    assert run("block_routed.v") == 0


# ------------------------------------------------------------------
# Failing cases
# ------------------------------------------------------------------

def test_missing_filter_fails():
    _, found = compare("block_routed_no_filter.v")
    assert found == ["filter (idv_tfilt_s_1) is missing from the routed netlist"]
    assert run("block_routed_no_filter.v") == 1


def test_voter_swapped_for_a_kit_cell_fails():
    _, found = compare("block_routed_swapped.v")
    assert found == ["vote is idv_maj3_1 after synthesis and sg13g2_a21o_1 after routing"]
    assert run("block_routed_swapped.v") == 1


def test_voter_swapped_for_another_project_cell_fails(tmp_path):
    path = tmp_path / "swapped.v"
    path.write_text((CASES / "block_routed.v").read_text().replace("idv_maj3_1 vote", "idv_mai3_1 vote"))
    _, found = instances.differences(instances.instances(CASES / "block_synthesised.v", "case_block"),
                                     instances.instances(path, "case_block"), CELLS)
    assert found == ["vote is idv_maj3_1 after synthesis and idv_mai3_1 after routing"]


def test_garbled_or_missing_netlist_fails(capsys):
    with pytest.raises(InstanceError, match="cannot read the statement"):
        compare("block_routed_garbled.v")
    assert run("block_routed_garbled.v") == 1
    with pytest.raises(InstanceError, match="cannot be read"):
        instances.instances(CASES / "missing.v", "case_block")
    with pytest.raises(InstanceError, match="no module other"):
        instances.instances(CASES / "block_routed.v", "other")
