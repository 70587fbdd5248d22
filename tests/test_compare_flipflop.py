# ------------------------------------------------------------------
# test_compare_flipflop.py    flip-flop comparison with the kit
# ------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import pytest

from identicalvoter.models import spice
from identicalvoter.studies import compare_flipflop as flipflop
from identicalvoter.studies.compare_flipflop import Job, Register, Stimulus
from identicalvoter.studies.reports import CompareError

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
KIT     = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
STANDIN = Register("compare_standin", False, (), (flipflop.capture.Copy("Q", "q", (("q", True),)),))
SWITCHED = Register("compare_switched_input", False, (), (flipflop.capture.Copy("Q", "q", (("q", True),)),))


@pytest.fixture(scope="module")
def typical():
    return spice.read_corners(ROOT / flipflop.LIMITS)["tt"]


# The kit's schematic stands in for its extraction, because the unit tests run before
# anything is extracted.
@pytest.fixture
def kit_netlists(tmp_path, pdk_root):
    folder = tmp_path / "netlists"
    folder.mkdir()
    shutil.copy(pdk_root / KIT, folder / "sg13g2_dfrbp_1.spice")
    return folder


def run(job, folder, pdk_root):
    folder.mkdir()
    spice.write_spiceinit(folder, pdk_root)
    return flipflop.run_job(job, folder)


# ------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------

def test_setup_before_the_written_state_fails():
    with pytest.raises(CompareError, match="moves D before the state is written"):
        Stimulus(0, 1, setup=1.5e-9).data(1.2)


def test_hold_without_time_at_the_new_value_fails():
    with pytest.raises(CompareError, match="leaves D no time at its new value"):
        Stimulus(0, 1, setup=-0.2e-9, hold=-0.25e-9).data(1.2)


def test_unchanged_data_stays_put():
    assert Stimulus(1, 1).data(1.2) == [(0, 1.2)]


def test_register_with_an_undriven_port_fails(tmp_path):
    (tmp_path / "odd_register.spice").write_text(".subckt odd_register D CLK Q SET VDD VSS\n.ends\n")
    with pytest.raises(CompareError, match="ports SET that the comparison does not drive"):
        flipflop.netlist_lines(Register("odd_register", False, (), ()), tmp_path)


# ------------------------------------------------------------------
# Search
# ------------------------------------------------------------------

def test_search_that_always_passes_never_brackets():
    with pytest.raises(spice.MeasurementError, match="never brackets: -300 ps already passes"):
        spice.least_passing(lambda value: True, *flipflop.BRACKET, flipflop.RESOLUTION)


def test_search_that_never_passes_never_brackets():
    with pytest.raises(spice.MeasurementError, match="never brackets: 700 ps still fails"):
        spice.least_passing(lambda value: False, *flipflop.BRACKET, flipflop.RESOLUTION)


@pytest.mark.parametrize("threshold", [-0.2107e-9, 0.4433e-9])
def test_search_finds_the_least_passing_value(threshold):
    calls = []

    def passes(value):
        calls.append(value)
        return value >= threshold

    found = spice.least_passing(passes, *flipflop.BRACKET, flipflop.RESOLUTION)
    assert threshold <= found < threshold + flipflop.RESOLUTION
    halvings = math.ceil(math.log2((flipflop.BRACKET[1] - flipflop.BRACKET[0]) / flipflop.RESOLUTION))
    assert len(calls) == 2 + halvings


# ------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="wrote no waveform"):
        spice.read_waves(tmp_path / "run.txt", flipflop.columns(flipflop.KIT), 2e-11)


def test_garbled_waveform_fails():
    with pytest.raises(spice.SimulationError, match="no number"):
        spice.read_waves(CASES / "compare_flipflop_garbled.txt", flipflop.columns(flipflop.KIT), 2e-11)


# ------------------------------------------------------------------
# Energy and leakage of a stand-in of known capacitance
# ------------------------------------------------------------------

# Each clock cycle charges the 50 fF on the inverter's output once from VDD, so the
# cycle draws 50 fF x (1.2 V)^2 = 72 fJ, plus the inverter's own drain capacitance of
# a few fF. Half or twice that, or an edge counted alone, falls outside the bounds.
def test_energy_against_the_switched_capacitance(typical, pdk_root, tmp_path):
    result = run(Job("energy", STANDIN, typical, 0, str(CASES), str(pdk_root)), tmp_path / "run", pdk_root)
    hand   = 50e-15 * typical.vdd ** 2
    assert 1.0 * hand < result.figures["unchanged"] < 1.15 * hand

    # Q follows D through two small inverters, and the load's C V^2 is left out.
    assert result.figures["toggling"] == pytest.approx(result.figures["unchanged"], rel=0.1)


# The power at the end of a held transient equals the operating point of the same inputs.
def test_leakage_against_an_operating_point(typical, pdk_root, tmp_path):
    result = run(Job("leakage", STANDIN, typical, 1, str(CASES), str(pdk_root)), tmp_path / "run", pdk_root)

    folder = tmp_path / "operating_point"
    folder.mkdir()
    spice.write_spiceinit(folder, pdk_root)
    body = [f".include {CASES / 'compare_standin.spice'}", "xdut q clk d vdd vss compare_standin",
            "vdd vdd 0 {vdd}", "vss vss 0 0", "vclk clk 0 {vdd}", "vd d 0 {vdd}",
            f".option {spice.OPERATING_POINT_OPTIONS}"]
    control = ["op", "let power = -v(vdd)*i(vdd) - v(clk)*i(vclk) - v(d)*i(vd)", "print power"]
    log = spice.run(spice.deck("stand-in leakage", typical, pdk_root, body, control), folder, "op").log
    assert result.figures[1] == pytest.approx(spice.printed_values(log, ["power"])["power"], rel=0.01)


# The switched 20 fF hangs on D only while CLK is low. Both edges see it in that phase,
# and neither in the other, where D meets two small gates and the switch's junctions.
# The switch's own diffusion on the held side adds about 2 fF to the low phase.
# A swapped phase, a halved charge or an edge of the wrong sign falls outside the bounds.
@pytest.mark.parametrize("stored", [0, 1])
def test_data_capacitance_against_the_switched_load(typical, pdk_root, tmp_path, stored):
    result = run(Job("capacitance", SWITCHED, typical, stored, str(CASES), str(pdk_root)), tmp_path / "run", pdk_root)
    found  = result.figures
    for rising in (True, False):
        assert 0.5e-15 < found[1, rising] < 4e-15
        assert 20e-15 < found[0, rising] - found[1, rising] < 23e-15


def test_missing_liberty_fails(tmp_path, pdk_root):
    with pytest.raises(CompareError, match="cannot be read"):
        flipflop.liberty_capacitance(flipflop.PROJECT, "tt", str(tmp_path / "{corner}.lib"), pdk_root)


# ------------------------------------------------------------------
# The kit's flip-flop against decks of their own
# ------------------------------------------------------------------

# CLK to Q rise at the middle point, against a deck that measures it with meas
def test_clock_to_q_against_a_meas_deck(typical, pdk_root, kit_netlists, tmp_path):
    result   = run(Job("clock_to_q", flipflop.KIT, typical, 1, str(kit_netlists), str(pdk_root)),
                   tmp_path / "run", pdk_root)
    measured = result.figures[1]
    point    = flipflop.POINTS[1]
    assert meas_delay(typical, pdk_root, kit_netlists, tmp_path / "meas", flipflop.EARLY, point) \
        == pytest.approx(measured, rel=0.02)


# The search's setup for D rising is checked by three runs of an own deck. D far from
# CLK sets the settled delay. Two picoseconds more setup keeps Q within 10 % of it,
# and two less does not, which a swapped edge or sign would not give.
def test_setup_against_own_runs(typical, pdk_root, kit_netlists, tmp_path):
    result  = run(Job("constraints", flipflop.KIT, typical, 1, str(kit_netlists), str(pdk_root)),
                  tmp_path / "run", pdk_root)
    setup   = result.figures["setup"]
    point   = flipflop.Point(flipflop.CONSTRAINT_SLEW, flipflop.CONSTRAINT_LOAD)
    settled = meas_delay(typical, pdk_root, kit_netlists, tmp_path / "far", flipflop.EARLY, point)
    inside  = meas_delay(typical, pdk_root, kit_netlists, tmp_path / "inside", setup + 2e-12, point)
    outside = meas_delay(typical, pdk_root, kit_netlists, tmp_path / "outside", setup - 2e-12, point)
    assert 0 < setup < 0.4e-9
    assert inside <= 1.1 * settled < outside


def meas_delay(corner, pdk_root, netlists, folder, setup, point):
    folder.mkdir()
    spice.write_spiceinit(folder, pdk_root)
    vdd      = corner.vdd
    stimulus = Stimulus(0, 1, setup=setup, clock_slew=point.slew, load=point.load)
    body = [f".include {netlists / 'sg13g2_dfrbp_1.spice'}",
            "xflop q q_n clk d vdd vdd 0 sg13g2_dfrbp_1",
            f"vdd vdd 0 {vdd}",
            f"vclk clk 0 {spice.pwl(stimulus.clock(vdd))}",
            f"vd d 0 {spice.pwl(stimulus.data(vdd))}",
            f"cq q 0 {point.load}"]
    control = [f"tran 1p {stimulus.end}",
               f"meas tran delay trig v(clk) val={vdd / 2} rise=2 targ v(q) val={vdd / 2} rise=1",
               "let clk_to_q = delay", "print clk_to_q"]
    log = spice.run(spice.deck("own CLK to Q deck", corner, pdk_root, body, control), folder, "meas").log
    return spice.printed_values(log, ["clk_to_q"])["clk_to_q"]
