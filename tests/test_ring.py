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


def test_load_of_another_master_fails(pdk_root):
    stages = [ring.Stage("ring_0", "ring[0]", (("other:A", "sg13g2_inv_1"),))]
    with pytest.raises(RingError, match="other:A on net ring\\[0\\] is no load that the bench models"):
        ring.stage_loads(stages, spef.read(CASE), ROOT / "lib" / "tt" / "identicalvoter_tt.lib",
                         pdk_root / ring.KIT_LIB / ring.KIT_LIBERTY["tt"])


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


# PERIODS whole periods need PERIODS + 2 rising crossings after the enable, the first
# of which may come from the start.
@pytest.mark.parametrize("rises, passes", [(ring.PERIODS + 2, True), (ring.PERIODS + 1, False)])
def test_crossings_just_at_and_short_of_the_count(rises, passes):
    time  = np.linspace(0, ring.STOP, 30001)
    since = time - ring.ENABLE_AT - 0.5e-9
    first = np.where((since > 0) & (since < rises * 1e-9 - 0.25e-9) & ((since % 1e-9) > 0.5e-9), 1.2, 0.0)
    waves = spice.Waves(time, {"first": first})
    if passes:
        assert ring.period_of(waves, 1.2) == pytest.approx(1e-9, rel=1e-3)
    else:
        with pytest.raises(RingError, match=f"rises {rises} times"):
            ring.period_of(waves, 1.2)


def test_swing_short_of_a_rail_fails():
    time  = np.linspace(0, 10e-9, 10001)
    first = np.where((time % 1.3e-9) < 0.65e-9, 1.07, 0.0)
    with pytest.raises(RingError, match="rail to rail"):
        ring.period_of(spice.Waves(time, {"first": first}), 1.2)


def test_ring_that_does_not_oscillate_fails():
    time = np.linspace(0, ring.STOP, 1001)
    with pytest.raises(RingError, match="does not oscillate"):
        ring.period_of(spice.Waves(time, {"first": np.full_like(time, 1.2)}), 1.2)


# ------------------------------------------------------------------
# The bench's deck against a deck of its own
# ------------------------------------------------------------------

STAND_IN = """.subckt idv_mai3_1 A B C Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
.ends idv_mai3_1
"""


# The three-stage case ring, with an inverter standing in for each stage, is simulated
# from the bench's deck and from a deck of its own that lumps each net's capacitance
# and measures the period with meas. The two gave 304.9 ps and 300.4 ps when the test
# was written, and the bench's deck without the wire capacitance gave 180.4 ps.
def test_deck_against_an_own_deck(pdk_root, tmp_path):
    corner = spice.read_corners(ROOT / "signoff" / "identicalvoter.limits.toml")["tt"]
    vdd    = corner.vdd
    header = tmp_path / "header.spice"
    header.write_text("\n".join(spice.model_lines(corner, pdk_root) + [f".temp {corner.temperature:g}",
                                                                     f".param vdd={vdd:g}"]) + "\n")
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(STAND_IN)
    kit = pdk_root / ring.KIT_SPICE

    # the bench's deck
    nets   = spef.read(CASE)
    stages = ring.ring_of(nets, "ring", "ring_0")
    folder = tmp_path / "bench"
    folder.mkdir()
    spice.write_spiceinit(folder, pdk_root)
    spice.run(ring.deck_text(stages, nets, header, netlist, kit, "ring_0", vdd), folder, "ring")
    found = ring.period_of(spice.read_waves(folder / "ring.txt", ["first"], ring.STOP), vdd)

    # the own deck: 3, 2 and 4 fF on the nets, and the buffer on the last
    folder = tmp_path / "own"
    folder.mkdir()
    spice.write_spiceinit(folder, pdk_root)
    body = [f".include {netlist}", f".include {kit}", f"vdd vdd 0 {vdd}",
            "x0 n2 vdd 0 n0 vdd 0 idv_mai3_1", "x1 n0 vdd 0 n1 vdd 0 idv_mai3_1", "x2 n1 vdd 0 n2 vdd 0 idv_mai3_1",
            "xb out n2 vdd 0 sg13g2_buf_1", "c0 n0 0 3f", "c1 n1 0 2f", "c2 n2 0 4f", ".ic v(n0)=0",
            spice.transient_options(vdd)]
    control = [f"tran {ring.TIME_STEP} {ring.STOP}",
               f"meas tran first when v(n0)={vdd / 2} rise=3", f"meas tran last when v(n0)={vdd / 2} rise=7",
               "let period = (last - first) / 4", "print period"]
    log = spice.run(spice.deck("own ring deck", corner, pdk_root, body, control), folder, "own").log
    assert found == pytest.approx(spice.printed_values(log, ["period"])["period"], rel=0.03)
