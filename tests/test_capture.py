# ------------------------------------------------------------------
# test_capture.py    every-copy pass rule of constraint searches
# ------------------------------------------------------------------

import numpy as np
import pytest

from identicalvoter.models import capture, spice
from identicalvoter.models.capture import Copy, Outcome, captured

VDD     = 1.2
COPIES  = ("x1", "x2", "x3")
SETTLED = {"x1": 300e-12, "x2": 300e-12, "x3": 300e-12}


def held(name, delay):
    return Outcome(name, (f"{name}_m", f"{name}_mb", f"{name}_s", f"{name}_sb"), (), delay)


# ------------------------------------------------------------------
# Copies that miss
# ------------------------------------------------------------------

# Two copies capture and the voter gives the right Q, but the third keeps its old
# value on its master, so the point fails.
def test_one_copy_missing_while_q_is_right_fails():
    outcomes = [held("x1", 300e-12), held("x2", 300e-12),
                Outcome("x3", ("x3_s", "x3_sb"), ("x3_m", "x3_mb"), 300e-12)]
    assert not captured(outcomes, SETTLED)
    assert captured([held("x1", 300e-12), held("x2", 300e-12), held("x3", 300e-12)], SETTLED)


# ------------------------------------------------------------------
# Settling delays
# ------------------------------------------------------------------

@pytest.mark.parametrize("delays", [(300e-12, 320e-12, 331e-12), (331e-12, 320e-12, 300e-12)])
def test_slowest_copy_past_the_limit_fails_in_both_orders(delays):
    assert not captured([held(name, delay) for name, delay in zip(COPIES, delays)], SETTLED)


@pytest.mark.parametrize("delays", [(300e-12, 320e-12, 329e-12), (329e-12, 320e-12, 300e-12)])
def test_slowest_copy_inside_the_limit_passes_in_both_orders(delays):
    assert captured([held(name, delay) for name, delay in zip(COPIES, delays)], SETTLED)


# Each copy is held to its own settled delay, not to the fastest copy's.
def test_each_copy_keeps_its_own_settled_delay():
    settled = {"x1": 300e-12, "x2": 300e-12, "x3": 340e-12}
    assert captured([held("x1", 300e-12), held("x2", 300e-12), held("x3", 370e-12)], settled)
    assert not captured([held("x1", 300e-12), held("x2", 300e-12), held("x3", 380e-12)], settled)


def test_copy_without_a_settled_delay_fails():
    with pytest.raises(spice.MeasurementError, match="copy x3 has no settled delay"):
        captured([held("x1", 3e-10), held("x3", 3e-10)], {"x1": 3e-10})


def test_no_copy_fails():
    with pytest.raises(spice.MeasurementError, match="no copy"):
        captured([], SETTLED)


# ------------------------------------------------------------------
# One copy read from waveforms
# ------------------------------------------------------------------

# The slave output rises 0.3 ns after the clock's crossing, and mb ends at 0.13 V,
# just past the 10 % of vdd that counts as holding 0.
def test_outcome_from_waveforms():
    time  = np.linspace(0, 2e-9, 201)
    rise  = np.clip((time - 1.25e-9) / 0.1e-9, 0, 1) * VDD
    waves = spice.Waves(time, {"x1_m": np.full_like(time, VDD), "x1_mb": np.full_like(time, 0.13),
                               "x1_s": rise, "x1_sb": VDD - rise})
    copy  = Copy("x1", "x1_s", (("x1_m", True), ("x1_mb", False), ("x1_s", True), ("x1_sb", False)))
    found = capture.outcome(waves, copy, 1, 1.0e-9, VDD)
    assert found.missed == ("x1_mb",)
    assert found.delay == pytest.approx(0.3e-9, abs=1e-13)

    # judged for 0, the copy misses every node and its output never falls
    other = capture.outcome(waves, copy, 0, 1.0e-9, VDD)
    assert set(other.missed) == {"x1_m", "x1_mb", "x1_s", "x1_sb"} and other.delay == float("inf")


# A copy of the library stores the inverse of D, so its slave output falls when 1 is
# clocked in. Judged for 0, the same waveforms miss every node and never settle.
def test_copy_of_the_library_stores_the_inverse():
    time  = np.linspace(0, 2e-9, 201)
    fall  = VDD - np.clip((time - 1.25e-9) / 0.1e-9, 0, 1) * VDD
    waves = spice.Waves(time, {"x1_m": np.zeros_like(time), "x1_mb": np.full_like(time, VDD),
                               "x1_s": fall, "x1_sb": VDD - fall})
    copy  = capture.copy_of("x1")
    found = capture.outcome(waves, copy, 1, 1.0e-9, VDD)
    assert found.every_node and found.delay == pytest.approx(0.3e-9, abs=1e-13)

    other = capture.outcome(waves, copy, 0, 1.0e-9, VDD)
    assert set(other.missed) == {"x1_m", "x1_mb", "x1_s", "x1_sb"} and other.delay == float("inf")
