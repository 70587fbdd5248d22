# ------------------------------------------------------------------
# test_ring.py    ring bench: topology, prediction and period
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from identicalvoter.block import spef
from identicalvoter.models import spice
from identicalvoter.studies import ring
from identicalvoter.studies.ring import Arc, RingError, Table

ROOT  = Path(__file__).resolve().parent.parent
CASE  = ROOT / "tests" / "cases" / "ring3.spef"
SLEWS = np.array([0.01, 0.1, 1.0])
LOADS = np.array([0.001, 0.01, 0.1])


def plane(constant, per_slew, per_load):
    return Table(SLEWS, LOADS, constant + per_slew * SLEWS[:, None] + per_load * LOADS[None, :])


# ------------------------------------------------------------------
# Topology
# ------------------------------------------------------------------

def test_ring_in_order_from_the_first_stage():
    stages = ring.ring_of(spef.read(CASE), "ring", "ring_0")
    assert [stage.name for stage in stages] == ["ring_0", "ring_stage[1].inverter", "ring_stage[2].inverter"]
    assert stages[2].loads == (("ring_0:A", "idv_mai3_1"), ("ring_buffer:A", "sg13g2_buf_1"))


def test_even_or_open_ring_fails(tmp_path):
    nets = spef.read(CASE)
    with pytest.raises(RingError, match="stage ring_9 drives no net"):
        ring.ring_of(nets, "ring", "ring_9")
    del nets["ring[1]"]
    with pytest.raises(RingError, match="do not close into one ring"):
        ring.ring_of(nets, "ring", "ring_0")


def test_pins_not_joined_by_resistors_fail():
    nets = spef.read(CASE)
    nets["ring[0]"].resistors.pop()
    stages = [ring.Stage("ring_0", "ring[0]", ())]
    with pytest.raises(RingError, match=r"pins of net ring\[0\] are not joined"):
        ring.wires(nets, stages, ring.NodeNames())


# ------------------------------------------------------------------
# Prediction against a hand calculation
# ------------------------------------------------------------------

def test_table_is_bilinear_and_extrapolates():
    table = plane(0.05, 1.0, 2.0)
    assert table(0.055, 0.0055) == pytest.approx(0.05 + 0.055 + 0.011)
    assert table(2.0, 0.2) == pytest.approx(0.05 + 2.0 + 0.4)


# Constant output slews: every rise takes the fall slew 0.02 ns of the stage before it,
# and every fall the rise slew 0.10 ns. With loads of 2, 3 and 4 fF, the rises are
# 0.05 + 0.02 + 2 L and the falls 0.04 + 0.5 x 0.10 + 1.5 L, so the period is
# 3 x 0.07 + 2 x 0.009 + 3 x 0.09 + 1.5 x 0.009 = 0.5115 ns. Swapped slews give 0.711 ns.
def test_period_with_constant_slews():
    arc = Arc(cell_rise=plane(0.05, 1.0, 2.0), rise_transition=plane(0.10, 0.0, 0.0),
              cell_fall=plane(0.04, 0.5, 1.5), fall_transition=plane(0.02, 0.0, 0.0))
    assert ring.predicted_period(arc, [0.002, 0.003, 0.004]) == pytest.approx(0.5115, rel=1e-9)


# Slews that depend on the slew before: r = 0.02 + 0.5 f and f = 0.01 + 0.5 r settle at
# r = 1/30 and f = 2/75 ns. At no load each rise is 0.05 + f and each fall 0.04 + r,
# so three stages give 3 x (0.09 + 1/30 + 2/75) = 0.45 ns.
def test_period_at_the_fixed_point_of_the_slews():
    arc = Arc(cell_rise=plane(0.05, 1.0, 0.0), rise_transition=plane(0.02, 0.5, 0.0),
              cell_fall=plane(0.04, 1.0, 0.0), fall_transition=plane(0.01, 0.5, 0.0))
    assert ring.predicted_period(arc, [0.0, 0.0, 0.0]) == pytest.approx(0.45, rel=1e-4)


def test_slews_that_never_settle_fail():
    arc = Arc(cell_rise=plane(0.05, 1.0, 0.0), rise_transition=plane(0.02, 1.5, 0.0),
              cell_fall=plane(0.04, 1.0, 0.0), fall_transition=plane(0.01, 1.5, 0.0))
    with pytest.raises(RingError, match="do not settle"):
        ring.predicted_period(arc, [0.0, 0.0, 0.0])


# ------------------------------------------------------------------
# Simulated period
# ------------------------------------------------------------------

def test_period_of_a_square_wave():
    time  = np.linspace(0, 10e-9, 10001)
    first = np.where((time % 1.3e-9) < 0.65e-9, 1.2, 0.0)
    assert ring.period_of(spice.Waves(time, {"first": first}), 1.2) == pytest.approx(1.3e-9, rel=1e-3)


def test_ring_that_does_not_oscillate_fails():
    time = np.linspace(0, ring.STOP, 1001)
    with pytest.raises(RingError, match="does not oscillate"):
        ring.period_of(spice.Waves(time, {"first": np.full_like(time, 1.2)}), 1.2)
