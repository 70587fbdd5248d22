# ------------------------------------------------------------------
# test_sequential.py    flip-flop tables from ngspice
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from identicalvoter.models import capture, sequential, spice, verilog
from identicalvoter.models.sequential import ClockPower, ClockRow, Edge, Leakage, Search
from identicalvoter.models.tasks import LOADS, Subject

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
STANDIN = CASES / "sequential_standin.spice"
LIMITS  = ROOT / "signoff" / "identicalvoter.limits.toml"


@pytest.fixture(scope="module")
def typical():
    return spice.read_corners(LIMITS)["tt"]


def standin(netlist=STANDIN):
    model = verilog.Register("sequential_standin", ("D", "CLK", "Q"), ("D", "CLK"), ("Q",), "CLK", "D",
                             ("copy1",), {"Q": "copy1"}, {"Q": ("pin", "copy1")})
    return Subject("sequential_standin", model, netlist, ("D", "CLK", "Q", "VDD", "VSS"), 0.0)


def execute(task, corner, pdk_root, folder):
    folder.mkdir()
    spice.write_spiceinit(folder, pdk_root)
    return task.execute(corner, str(pdk_root), folder)


# ------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------

def test_writing_pulse_has_fast_edges():
    found = sequential.points(0, sequential.writing(), 1.2, "CLK")
    expected = [(sequential.WRITE_AT, 0.0), (sequential.WRITE_AT + sequential.FAST, 1.2),
                (sequential.WRITE_AT + sequential.WRITE_HIGH, 1.2),
                (sequential.WRITE_AT + sequential.WRITE_HIGH + sequential.FAST, 0.0)]
    assert np.allclose(found[1:], expected, rtol=1e-12, atol=0)


def test_overlapping_edges_fail():
    with pytest.raises(spice.SimulationError, match="overlap"):
        sequential.points(0, (Edge(1e-9, 1, 0.2e-9), Edge(1.1e-9, 0, 0.2e-9)), 1.2, "D")


# A hold of the least bracket end still leaves D time at the captured value at the
# slowest data slew, and a setup of the top end starts D after the state is written.
# A pulse at the bottom of its bracket is narrower than its edges and is drawn cut.
def test_bracket_ends_fit_the_slowest_slews():
    subject = standin()
    for kind, value in (("setup", 1), ("hold", 0), ("high", 1), ("low", 0)):
        search = Search(subject, kind, value, len(sequential.DATA_SLEWS) - 1, len(sequential.CONSTRAINT_CLOCK_SLEWS) - 1)
        for trial in search.bracket:
            drive = search.drive(trial)
            sequential.points(0, drive.clock, 1.2, "CLK", drive.narrow)
            sequential.points(drive.old, drive.data, 1.2, "D")
            assert min(edge.at - edge.ramp / 2 for edge in drive.clock[2:] + drive.data) >= sequential.WRITTEN - 1e-15


# ------------------------------------------------------------------
# Copies
# ------------------------------------------------------------------

def test_copies_found_by_their_labels():
    assert sequential.copies_in(STANDIN, "sequential_standin") == (capture.copy_of("x1"),)


def test_copy_without_a_storage_node_fails(tmp_path):
    path = tmp_path / "partial.spice"
    path.write_text(STANDIN.read_text().replace("x1_sb", "x1_other"))
    with pytest.raises(spice.SimulationError, match="no storage node sb"):
        sequential.copies_in(path, "sequential_standin")


def test_netlist_without_labels_or_file_fails(tmp_path):
    path = tmp_path / "plain.spice"
    path.write_text(".subckt plain A Y VDD VSS\n.ends plain\n")
    with pytest.raises(spice.SimulationError, match="no labelled storage nodes"):
        sequential.copies_in(path, "plain")
    with pytest.raises(spice.SimulationError, match="cannot be read"):
        sequential.copies_in(tmp_path / "missing.spice", "missing")


# ------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------

@pytest.mark.parametrize("values", [(0.120e-9, 0.135e-9), (0.135e-9, 0.120e-9)])
def test_pulse_width_takes_the_greater_value_in_both_orders(values):
    subject = standin()
    done = {Search(subject, "high", value): sequential.Done(width, 0.0, 1, 1)
            for value, width in zip(sequential.EDGES, values)}
    assert sequential.pulse_width(subject, done, "high") == pytest.approx(0.135)


# An edge that toggles Q has its energy in Q's table, so the clock pin's rise power
# is zero in those states. The group without a when is the mean of the unchanged states.
def test_clock_power_by_state():
    register = standin().model
    energies = {(1, 1): (10e-15, 40e-15), (0, 0): (20e-15, 60e-15), (1, 0): (None, 70e-15), (0, 1): (None, 80e-15)}
    row = {}
    for (data, stored), (rise, fall) in energies.items():
        if rise is not None:
            row[data, stored, "rise"] = {"energy": rise}
        row[data, stored, "fall"] = {"energy": fall}
    groups = sequential.clock_power(register, [row, row])
    found  = {group.when: (group.rise, group.fall) for group in groups}
    expected = {"D&Q": (0.010, 0.040), "!D&!Q": (0.020, 0.060), "D&!Q": (0.0, 0.070), "!D&Q": (0.0, 0.080),
                "": (0.015, 0.050)}
    assert sorted(found) == sorted(expected)
    for when, (rise, fall) in expected.items():
        assert np.allclose(found[when][0], rise, rtol=1e-9, atol=1e-15)
        assert np.allclose(found[when][1], fall, rtol=1e-9, atol=1e-15)


# Charge over swing, with the charge that a falling edge returns counted positive
def test_capacitance_by_charge_over_swing():
    assert sequential.capacitance(12e-15, True, 1.2, "D rising") == pytest.approx(10e-15)
    assert sequential.capacitance(-12e-15, False, 1.2, "D falling") == pytest.approx(10e-15)
    with pytest.raises(spice.MeasurementError, match="D rising draws no charge"):
        sequential.capacitance(-1e-18, True, 1.2, "D rising")
    with pytest.raises(spice.MeasurementError, match="D falling draws no charge"):
        sequential.capacitance(0.0, False, 1.2, "D falling")


# ------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------

def test_missing_waveform_fails(tmp_path):
    subject = standin()
    drive   = Leakage(subject).runs().__next__()[1]
    with pytest.raises(spice.SimulationError, match="wrote no waveform"):
        sequential.read_drive(subject, tmp_path, "missing.txt", drive)


def test_garbled_waveform_fails(tmp_path):
    subject = standin()
    drive   = Leakage(subject).runs().__next__()[1]
    columns = ["time", *sequential.vectors(subject, sequential.copies_in(STANDIN, subject.name))]
    (tmp_path / "garbled.txt").write_text(" ".join(columns) + "\n" + "0 " * len(columns) + "\n1e-9 x\n")
    with pytest.raises(spice.SimulationError, match="columns"):
        sequential.read_drive(subject, tmp_path, "garbled.txt", drive)


# ------------------------------------------------------------------
# Figures against a second simulation and a hand calculation
# ------------------------------------------------------------------

# CLK to Q rise at the second load, against a deck of its own that measures it with
# meas on a clock edge of the same slew, after the same written state. The stand-in's
# Q rises more slowly than it falls, so a swapped edge would not match.
def test_clock_to_q_against_a_meas_deck(typical, pdk_root, tmp_path):
    subject = standin()
    result  = execute(ClockRow(subject, 0), typical, pdk_root, tmp_path / "row").result
    measured = own_delay(typical, pdk_root, tmp_path / "meas", setup=None, load=LOADS[1], output="q")
    assert result["rise"]["delay"][1] == pytest.approx(measured, rel=0.02)
    assert result["fall"]["delay"][1] < 0.9 * measured


# The search's setup for D rising at the first slews is checked by three own runs. D
# far from CLK gives the settled delay of x1_s. Two picoseconds more setup keeps x1_s
# within 10 % of it, and two less does not, which a swapped edge or sign would not give.
def test_setup_against_own_runs(typical, pdk_root, tmp_path):
    subject = standin()
    setup   = execute(Search(subject, "setup", 1), typical, pdk_root, tmp_path / "search").result
    settled = own_delay(typical, pdk_root, tmp_path / "far", setup=sequential.SETUP_BRACKET[1])
    inside  = own_delay(typical, pdk_root, tmp_path / "inside", setup=setup + 2e-12)
    outside = own_delay(typical, pdk_root, tmp_path / "outside", setup=setup - 2e-12)
    assert -0.2e-9 < setup < 0.3e-9
    assert inside <= 1.1 * settled < outside


# Each fall of CLK charges the 50 fF on x1_cn from VDD, 50 fF x (1.2 V)^2 = 72 fJ. The
# wide inverter's drain and the four gates on x1_cn add about 11 fF, or 16 fJ, which
# the upper bound of 1.4 times allows. A rise of CLK only discharges x1_cn.
def test_clock_energy_against_the_switched_capacitance(typical, pdk_root, tmp_path):
    found = execute(ClockPower(standin(), 0), typical, pdk_root, tmp_path / "power").result
    hand  = 50e-15 * typical.vdd ** 2
    for stored in (0, 1):
        assert 1.0 * hand < found[stored, stored, "fall"]["energy"] < 1.4 * hand
        assert found[stored, stored, "rise"]["energy"] < 0.3 * hand


# A setup bracket whose bottom already passes stops the search after its two end runs.
def test_search_that_never_brackets_fails(typical, pdk_root, tmp_path, monkeypatch):
    monkeypatch.setattr(sequential, "SETUP_BRACKET", (0.3e-9, 0.6e-9))
    folder = tmp_path / "search"
    with pytest.raises(spice.MeasurementError, match="never brackets: 300 ps already passes"):
        execute(Search(standin(), "setup", 1), typical, pdk_root, folder)
    assert len(list(folder.glob("*.sp"))) == 2


# The power at the end of a held state equals the operating point of the same inputs,
# with the storage nodes set to that state by nodeset.
def test_leakage_against_an_operating_point(typical, pdk_root, tmp_path):
    found = dict(execute(Leakage(standin()), typical, pdk_root, tmp_path / "held").result)
    state = (0, 1, 0)
    vdd   = typical.vdd

    folder = tmp_path / "operating_point"
    folder.mkdir()
    spice.write_spiceinit(folder, pdk_root)
    body = [f".include {STANDIN}", "xdut d clk q vdd vss sequential_standin",
            "vdd vdd 0 {vdd}", "vss vss 0 0", "vclk clk 0 0", "vd d 0 {vdd}",
            f".nodeset v(xdut.x1_dn)=0 v(xdut.x1_m)=0 v(xdut.x1_mb)={vdd} v(xdut.x1_s)={vdd} v(xdut.x1_sb)=0 v(q)=0",
            f".option {spice.OPERATING_POINT_OPTIONS}"]
    control = ["op", "let power = -v(vdd)*i(vdd) - v(clk)*i(vclk) - v(d)*i(vd)", "print power", "print v(q)"]
    log = spice.run(spice.deck("stand-in leakage", typical, pdk_root, body, control), folder, "op").log
    assert found[state] == pytest.approx(spice.printed_values(log, ["power"])["power"], rel=0.02)


# CLK to output of the stand-in, with D rising setup before CLK (None: at the start).
# The slave output x1_s holds the inverse of D, so it falls where Q rises.
def own_delay(corner, pdk_root, folder, setup, load=sequential.CONSTRAINT_LOAD, output="xdut.x1_s"):
    folder.mkdir()
    spice.write_spiceinit(folder, pdk_root)
    vdd   = corner.vdd
    edge  = "rise" if output == "q" else "fall"
    ramp  = sequential.CLOCK_SLEWS[0] * 1e-9 / 0.6
    clock = 2.5e-9
    data  = 0.8e-9 if setup is None else clock - setup
    body = [f".include {STANDIN}", "xdut d clk q vdd vss sequential_standin",
            f"vdd vdd 0 {vdd}", "vss vss 0 0",
            f"vclk clk 0 pwl(0 0 0.1n 0 0.12n {vdd} 0.6n {vdd} 0.62n 0 {clock - ramp / 2} 0 {clock + ramp / 2} {vdd})",
            f"vd d 0 pwl(0 0 {data - ramp / 2} 0 {data + ramp / 2} {vdd})",
            f"cq q 0 {load}p",
            spice.transient_options(vdd)]
    control = [f"tran 1p {clock + 2e-9}",
               f"meas tran delay trig v(clk) val={vdd / 2} rise=2 targ v({output}) val={vdd / 2} {edge}=last",
               "let clk_to_q = delay", "print clk_to_q"]
    # A copy that never takes the value fails the measurement, and counts as never settling.
    try:
        log = spice.run(spice.deck("own CLK to output deck", corner, pdk_root, body, control), folder, "meas").log
    except spice.SimulationError as error:
        if setup is None or "measure" not in str(error).lower():
            raise
        return float("inf")
    return spice.printed_values(log, ["clk_to_q"])["clk_to_q"]


# ------------------------------------------------------------------
# Narrow pulses
# ------------------------------------------------------------------

# A 40 ps pulse with ramps of 83.3 ps is cut where its edges meet. The two lines meet
# halfway between the edges, at (83.3 + 40) / (2 x 83.3) = 0.74 of vdd, and the pulse
# still crosses half of vdd at its edges' 50 % points.
def test_narrow_pulse_is_cut_where_its_edges_meet():
    ramp  = 0.05e-9 / 0.6
    edges = (sequential.Edge(1e-9, 1, ramp), sequential.Edge(1.04e-9, 0, ramp))
    found = sequential.points(0, edges, 1.2, "CLK", narrow=True)
    assert len(found) == 4
    peak_time, peak = found[2]
    assert peak_time == pytest.approx(1.02e-9, abs=1e-15)
    assert peak == pytest.approx(1.2 * (ramp + 0.04e-9) / (2 * ramp), rel=1e-9)
    times, volts = zip(*found)
    assert np.interp(1e-9, times, volts) == pytest.approx(0.6)
    assert np.interp(1.04e-9, times, volts) == pytest.approx(0.6)


def test_overlapping_edges_fail_unless_narrow():
    ramp  = 0.05e-9 / 0.6
    edges = (sequential.Edge(1e-9, 1, ramp), sequential.Edge(1.04e-9, 0, ramp))
    with pytest.raises(spice.SimulationError, match="edges overlap"):
        sequential.points(0, edges, 1.2, "CLK")
    same = (sequential.Edge(1e-9, 1, ramp), sequential.Edge(1.04e-9, 1, ramp))
    with pytest.raises(spice.SimulationError, match="edges overlap"):
        sequential.points(0, same, 1.2, "CLK", narrow=True)
