# ------------------------------------------------------------------
# test_strikes.py    strike current and the shared-input case
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from identicalvoter.models import spice
from identicalvoter.studies import strikes
from identicalvoter.studies.strikes import Strike

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def corners():
    return spice.read_corners(ROOT / strikes.LIMITS)


# ------------------------------------------------------------------
# Strike current
# ------------------------------------------------------------------

# A strike into a lone 10 fF capacitor moves it by Q / C, down from a node at 1 and up
# from a node at 0. A halved or doubled charge, or a swapped sense, misses the bounds.
@pytest.mark.parametrize("value", [1, 0])
def test_strike_moves_a_capacitor_by_its_charge(corners, pdk_root, tmp_path, value):
    corner = corners["tt"]
    strike = Strike("node", 5e-15, 0.1e-9, value)
    start  = 1.0 if value else 0.0
    body = ["vdd vdd 0 1.2", "cnode node 0 10f", strike.line(), f".ic v(node)={start}"]
    control = ["tran 1p 1.5n uic", "print v(node)[length(v(node)) - 1]"]
    spice.write_spiceinit(tmp_path, pdk_root)
    log  = spice.run(spice.deck("strike into a capacitor", corner, pdk_root, body, control), tmp_path, "cap").log
    line = [line for line in log.splitlines() if "v(node)[" in line][-1]
    end  = float(line.split("=")[1])
    step = 5e-15 / 10e-15
    assert end == pytest.approx(start - step if value else start + step, abs=0.01)


def test_strike_current_integrates_to_its_charge():
    time    = np.linspace(0, 3e-9, 300_001)
    scale   = 80e-15 / (strikes.TAU_FALL - strikes.TAU_RISE)
    current = scale * (np.exp(-time / strikes.TAU_FALL) - np.exp(-time / strikes.TAU_RISE))
    assert np.trapezoid(current, time) == pytest.approx(80e-15, rel=1e-3)


# ------------------------------------------------------------------
# Shared-input case
# ------------------------------------------------------------------

# The register whose D drives the three master switches is the failing case of design
# review F1: the strike on x1_m pulls the shared D, and the other copies capture it.
def test_strike_reaches_the_other_copies_through_a_shared_d(corners, pdk_root, tmp_path):
    outcome = strikes.run_case(CASES / "dfftmr_unbuffered.spice", corners["tt"], 1, tmp_path, pdk_root,
                               flat=False, cell="dfftmr_unbuffered", sense=True)
    assert not outcome.holds
    assert {"q", "x2_m", "x3_m"} <= set(outcome.flipped)


# The cell's own schematic, whose copies each take D through an inverter of their own,
# keeps the other copies and Q through the same strike, for both values of D, while
# the strike moves x1_m itself past half of vdd, as the judge demands.
@pytest.mark.parametrize("value", [1, 0])
def test_strike_stays_in_its_copy_behind_the_input_stage(corners, pdk_root, tmp_path, value):
    outcome = strikes.run_case(ROOT / "cells" / "idv_dfftmr_1.spice", corners["tt"], value, tmp_path, pdk_root,
                               flat=False)
    assert outcome.holds, outcome.flipped


# Without the strike the same run holds, so the case above fails by the strike alone.
def test_unbuffered_register_holds_without_a_strike(corners, pdk_root, tmp_path):
    outcome = strikes.run_case(CASES / "dfftmr_unbuffered.spice", corners["tt"], 1, tmp_path, pdk_root,
                               flat=False, cell="dfftmr_unbuffered", strike=False, sense=True)
    assert outcome.holds


def test_missing_netlist_fails(tmp_path):
    assert strikes.main(["--netlist", str(tmp_path / "none.spice"), "--run", str(tmp_path / "run")]) == 1


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "strike.txt").write_text("time q d\n0 1.2 x\n")
    with pytest.raises(spice.SimulationError):
        spice.read_waves(tmp_path / "strike.txt", ["q", "d"], strikes.STOP)


# ------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------

def held_waves(dip, node="x2_s", struck=1.2):
    time    = np.linspace(0, strikes.STOP, 901)
    high    = np.full_like(time, 1.2)
    vectors = {"q": high.copy(), "d": high.copy(), "x1_m": np.zeros_like(time), "x2_m": np.zeros_like(time),
               "x2_s": np.zeros_like(time), "x3_m": np.zeros_like(time), "x3_s": np.zeros_like(time)}
    after   = time > strikes.SECOND_EDGE - strikes.BEFORE + 20e-12
    vectors["x1_m"][after & (time < strikes.SECOND_EDGE)] = struck
    if vectors[node][0] > 0.6:
        vectors[node][after] = 1.2 - dip
    else:
        vectors[node][after] = dip
    return spice.Waves(time, vectors)


# A node at 0 that a strike lifts just past half of vdd has flipped, and one lifted
# just short of it has not. Q, which holds 1, is judged the other way up.
@pytest.mark.parametrize("node", ["x2_s", "q"])
def test_node_just_past_half_of_vdd_flips(node):
    assert strikes.judge(held_waves(0.61, node), "tt", 1, True, 1.2).flipped == (node,)
    assert strikes.judge(held_waves(0.59, node), "tt", 1, True, 1.2).holds


# A strike that leaves x1_m short of half of vdd, by its sense or its charge, has
# tested nothing, and the case fails.
def test_strike_that_misses_its_own_node_fails():
    strikes.judge(held_waves(0.0, struck=0.61), "tt", 1, True, 1.2)
    with pytest.raises(strikes.StrikeError, match="does not move x1_m"):
        strikes.judge(held_waves(0.0, struck=0.59), "tt", 1, True, 1.2)


def test_q_away_from_the_written_value_fails():
    waves = held_waves(0.0)
    waves.vectors["q"][:] = 0.0
    with pytest.raises(strikes.StrikeError, match="q does not hold"):
        strikes.judge(waves, "tt", 1, True, 1.2)
