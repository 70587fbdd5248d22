# ------------------------------------------------------------------
# test_copies.py    copies bench on ideal and simulated copies
# ------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from identicalvoter.models import spice
from identicalvoter.studies import copies
from identicalvoter.studies.copies import CopiesError

ROOT   = Path(__file__).parent.parent
CASES  = ROOT / "tests" / "cases"
BENCH  = ROOT / "benches" / "copies_dfftmr.sp"
KIT    = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
VDD    = 1.2
COPIES = ("x1", "x2", "x3")

# stimulus of the bench deck
PERIOD   = 4e-9
CHANGE   = PERIOD / 8
SEQUENCE = (1, 0, 0, 1, 1, 0, 1, 0)
STOP     = 34e-9
STEP     = 10e-12


# ------------------------------------------------------------------
# Ideal copies
# ------------------------------------------------------------------

# D takes each value an eighth of a period into a low phase, and CLK rises at half a
# period. The master follows D while CLK is low, and the slave takes the master's
# value at each rising edge. Both values start at 0, and every copy stores their
# inverse on m and s, as capture.STORAGE gives.
def ideal_waves():
    steps  = np.arange(round(STOP / STEP) + 1)
    time   = steps * STEP
    phase  = (steps - round(PERIOD / 2 / STEP)) % round(PERIOD / STEP)
    clk    = np.where((steps > round(PERIOD / 2 / STEP)) & (phase > 0) & (phase <= round(PERIOD / 2 / STEP)), VDD, 0.0)
    index  = np.floor((time - CHANGE) / PERIOD).astype(int)
    d      = np.where(index >= 0, np.array(SEQUENCE)[np.clip(index, 0, len(SEQUENCE) - 1)], 0) * VDD
    master = np.zeros_like(time)
    slave  = np.zeros_like(time)
    for at in range(1, len(time)):
        master[at] = d[at] if clk[at] == 0 else master[at - 1]
        slave[at]  = master[at] if clk[at] > 0 and clk[at - 1] == 0 else slave[at - 1]
    vectors = {"clk": clk, "d": d}
    for copy in COPIES:
        vectors.update({f"{copy}_m": VDD - master, f"{copy}_mb": master.copy(),
                        f"{copy}_s": VDD - slave, f"{copy}_sb": slave.copy()})
    return spice.Waves(time, vectors)


def judge(waves, edges=len(SEQUENCE)):
    return copies.figures(waves, COPIES, VDD, edges)[0]


def test_ideal_copies_all_follow():
    assert judge(ideal_waves()) == {"following": 3, "misses_x1": 0, "misses_x2": 0, "misses_x3": 0}


# A copy whose master stores 0 for ever, m high and mb low, misses every check of the
# values 1 on its master nodes: four edges clock in 1, and each is judged at the end
# of its high phase.
def test_stuck_master_is_counted_by_hand():
    waves = ideal_waves()
    waves.vectors["x2_m"][:]  = VDD
    waves.vectors["x2_mb"][:] = 0.0
    result = judge(waves)
    assert result["following"] == 2
    assert result["misses_x1"] == 0 and result["misses_x3"] == 0

    # ones at the ends of high phases, and ones of D at the ends of low phases
    ones_clocked = sum(SEQUENCE)
    ones_next    = sum(SEQUENCE[1:])
    assert result["misses_x2"] == 2 * (ones_clocked + ones_next)


# ------------------------------------------------------------------
# Levels just past the limits
# ------------------------------------------------------------------

def scaled_high(waves, name, share):
    values = waves.vectors[name]
    values[values > VDD / 2] = share * VDD


def raised_low(waves, name, share):
    values = waves.vectors[name]
    values[values < VDD / 2] = share * VDD


def test_slave_high_just_under_the_limit_is_a_miss():
    waves = ideal_waves()
    scaled_high(waves, "x1_s", 0.89)
    assert judge(waves)["following"] == 2


def test_slave_high_just_over_the_limit_holds():
    waves = ideal_waves()
    scaled_high(waves, "x1_s", 0.91)
    assert judge(waves)["following"] == 3


def test_inverted_node_low_just_over_the_limit_is_a_miss():
    waves = ideal_waves()
    raised_low(waves, "x3_s", 0.11)
    assert judge(waves)["following"] == 2


def test_inverted_node_low_just_under_the_limit_holds():
    waves = ideal_waves()
    raised_low(waves, "x3_s", 0.09)
    assert judge(waves)["following"] == 3


# ------------------------------------------------------------------
# A single miss, first and last
# ------------------------------------------------------------------

def flip_between(waves, name, start, end):
    inside = (waves.time >= start) & (waves.time <= end)
    waves.vectors[name][inside] = VDD - waves.vectors[name][inside]


def test_miss_in_the_first_phase_counts():
    waves = ideal_waves()
    flip_between(waves, "x2_sb", 3.8e-9, 3.95e-9)
    result = judge(waves)
    assert result["following"] == 2 and result["misses_x2"] == 1


def test_miss_in_the_last_phase_counts():
    waves = ideal_waves()
    flip_between(waves, "x1_m", 33.8e-9, STOP)
    result = judge(waves)
    assert result["following"] == 2 and result["misses_x1"] == 1


# ------------------------------------------------------------------
# Stimulus that cannot be judged
# ------------------------------------------------------------------

def test_d_between_rails_at_an_edge_fails():
    waves = ideal_waves()
    near  = np.abs(waves.time - 2e-9) < 50e-12
    waves.vectors["d"][near] = VDD / 2
    with pytest.raises(CopiesError, match="d is at 0.6 V"):
        judge(waves)


def test_wrong_edge_count_fails():
    with pytest.raises(CopiesError, match="CLK rises 8 times, not 9"):
        judge(ideal_waves(), edges=9)


def test_one_value_only_fails():
    waves = ideal_waves()
    waves.vectors["d"][:] = VDD
    with pytest.raises(CopiesError, match="only 1, not both values"):
        judge(waves)


def test_clock_that_never_falls_fails():
    waves = ideal_waves()
    waves.vectors["clk"][waves.time > 31e-9] = VDD
    with pytest.raises(CopiesError, match="does not fall"):
        judge(waves)


# The third high phase is cut to 50 ps, shorter than the 100 ps before its end at
# which it would be judged.
def test_phase_shorter_than_the_guard_fails():
    waves = ideal_waves()
    waves.vectors["clk"][(waves.time > 10.06e-9) & (waves.time < 12.005e-9)] = 0.0
    with pytest.raises(CopiesError, match="shorter than"):
        judge(waves)


# ------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="wrote no waveform"):
        spice.read_waves(tmp_path / "copies.txt", copies.columns(COPIES), STOP)


def test_garbled_waveform_fails():
    with pytest.raises(spice.SimulationError, match="no number"):
        spice.read_waves(CASES / "copies_waves_garbled.txt", copies.columns(COPIES), 2e-11)


def test_waveform_without_a_copy_fails():
    with pytest.raises(spice.SimulationError, match="has columns"):
        spice.read_waves(CASES / "copies_waves_garbled.txt", copies.columns(("x1", "x2")), 2e-11)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert copies.main(["copies.txt", "--copies", *COPIES, "--edges", "8", "--stop-ns", "34"]) == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err


def test_bench_deck_probes_every_storage_node():
    text  = BENCH.read_text()
    wrote = re.search(r"^wrdata copies.txt (.*)$", text, re.MULTILINE).group(1).split()
    assert wrote == copies.columns(COPIES)
    for name in wrote[2:]:
        assert f"let {name}" in text and f"v(xdut.{name})" in text


# ------------------------------------------------------------------
# One copy cut, on the schematic at tt
# ------------------------------------------------------------------

# The bench deck runs on the schematic with the buffered D of x3 left open. The
# schematic keeps its hierarchy, so the probes of inner nodes take the schematic's
# names (x1.m for x1_m).
def test_cut_copy_on_the_schematic(pdk_root, tmp_path):
    corner  = spice.read_corners(ROOT / "signoff" / "identicalvoter.limits.toml")["tt"]
    cut     = (ROOT / "cells" / "idv_dfftmr_1.spice").read_text().replace("x3 db CLK x3_s", "x3 db_open CLK x3_s")
    netlist = tmp_path / "cut.spice"
    netlist.write_text(cut)
    body = [re.sub(r"xdut\.(x\d)_(mb|m|sb)\b", r"xdut.\1.\2", line) for line in BENCH.read_text().splitlines()[1:]
            if line.strip().lower() != ".end"]
    deck = "\n".join([
        "* copies bench on a cut schematic",
        *spice.model_lines(corner, pdk_root),
        f".temp {corner.temperature:g}",
        f".param vdd={corner.vdd:g}",
        f".include {pdk_root / KIT}",
        f".include {netlist}",
        spice.transient_options(corner.vdd),
        *body,
        ".end",
    ]) + "\n"
    spice.write_spiceinit(tmp_path, pdk_root)
    spice.run(deck, tmp_path, "copies")
    waves  = spice.read_waves(tmp_path / "copies.txt", copies.columns(COPIES), STOP)
    result = judge(waves)
    assert result["following"] == 2
    assert result["misses_x1"] == 0 and result["misses_x2"] == 0 and result["misses_x3"] > 0
