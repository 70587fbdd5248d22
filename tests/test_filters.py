# ------------------------------------------------------------------
# test_filters.py    transient filter bench on ideal filters
# ------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from identicalvoter.layout import netlist
from identicalvoter.models import spice
from identicalvoter.studies import filters
from identicalvoter.studies.filters import FilterError, measure, search

CASES  = Path(__file__).parent / "cases"
CELLS  = Path(__file__).parent.parent / "cells"
BENCH  = Path(__file__).parent.parent / "benches" / "tfilt_s.sp"
VDD    = 1.2
STATED = 400.0


# An ideal filter passes a pulse longer than its width and blocks a shorter one. X moves
# half of vdd at the width itself and the whole swing one picosecond past it.
def ideal(widths):
    calls = []

    def simulate(width_ps, polarity):
        calls.append((width_ps, polarity))
        idle  = filters.idle_level(polarity) * VDD
        share = float(np.clip(width_ps - widths[polarity] + 0.5, 0.0, 1.0))
        start = filters.START_PS * 1e-12
        time  = np.array([0.0, start, start + 0.5e-9, start + 2e-9])
        x     = np.array([idle, idle, idle + (VDD - 2 * idle) * share, idle])
        return spice.Waves(time, {"x": x})

    simulate.calls = calls
    return simulate


def figures(widths):
    result = {}
    for part in measure(ideal(widths), STATED, VDD):
        result.update(part)
    return result


# ------------------------------------------------------------------
# Judged pulses
# ------------------------------------------------------------------

def test_width_just_under_short_pulse_is_not_blocked():
    assert figures({"high": 358.0, "low": 380.0})["blocked"] == 0


def test_width_just_over_short_pulse_is_blocked():
    result = figures({"high": 362.0, "low": 380.0})
    assert result["blocked"] == 1
    assert result["passed"] == 1


def test_width_just_over_long_pulse_does_not_pass():
    assert figures({"high": 400.0, "low": 442.0})["passed"] == 0


def test_width_just_under_long_pulse_passes():
    assert figures({"high": 400.0, "low": 438.0})["passed"] == 1


def test_worst_polarity_decides_in_both_orders():
    assert figures({"high": 350.0, "low": 400.0})["blocked"] == 0
    assert figures({"high": 400.0, "low": 350.0})["blocked"] == 0
    assert figures({"high": 450.0, "low": 400.0})["passed"] == 0
    assert figures({"high": 400.0, "low": 450.0})["passed"] == 0


# ------------------------------------------------------------------
# Width search
# ------------------------------------------------------------------

def test_search_finds_each_polarity_in_both_orders():
    first  = figures({"high": 380.0, "low": 420.0})
    second = figures({"high": 420.0, "low": 380.0})
    assert first["width_high_ps"] == pytest.approx(380.0, abs=filters.RESOLUTION_PS)
    assert first["width_low_ps"] == pytest.approx(420.0, abs=filters.RESOLUTION_PS)
    assert second["width_high_ps"] == pytest.approx(420.0, abs=filters.RESOLUTION_PS)
    assert second["width_low_ps"] == pytest.approx(380.0, abs=filters.RESOLUTION_PS)


def test_search_run_count_is_fixed():
    simulate = ideal({"high": 380.0, "low": 420.0})
    for _ in measure(simulate, STATED, VDD):
        pass
    halvings = int(np.ceil(np.log2((filters.SEARCH_HIGH * STATED - filters.EDGE_PS) / filters.RESOLUTION_PS)))
    assert len(simulate.calls) == 4 + 2 * (2 + halvings)


def test_search_that_passes_everything_never_brackets():
    with pytest.raises(FilterError, match="never brackets: a pulse of 20 ps already passes"):
        search(lambda width: True, 20.0, 1200.0, 1.0)


def test_search_that_blocks_everything_never_brackets():
    with pytest.raises(FilterError, match="never brackets: a pulse of 1200 ps is still blocked"):
        search(lambda width: False, 20.0, 1200.0, 1.0)


def test_filter_wider_than_the_bracket_fails():
    with pytest.raises(FilterError, match="never brackets"):
        figures({"high": 400.0, "low": 3 * STATED + 10.0})


# ------------------------------------------------------------------
# Waveforms and decks
# ------------------------------------------------------------------

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="wrote no waveform"):
        filters.read_pulse(tmp_path / "waves.txt", 3e-9)


def test_garbled_waveform_fails():
    with pytest.raises(spice.SimulationError, match="no number"):
        filters.read_pulse(CASES / "filter_waves_garbled.txt", 3e-9)


def test_x_away_from_its_idle_level_fails():
    start = filters.START_PS * 1e-12
    waves = spice.Waves(np.array([0.0, start, 2 * start]), {"x": np.array([VDD, VDD, VDD])})
    with pytest.raises(FilterError, match="not at its idle level"):
        filters.excursion(waves, "high", VDD, start)


def test_unknown_polarity_fails():
    with pytest.raises(FilterError, match="polarity"):
        filters.idle_level("rising")


def test_high_pulse_idles_low():
    source = filters.pulse_source(400.0, "high")
    assert source.startswith("VA A 0 pwl(0p {0*vdd} 1000p {0*vdd} 1020p {1*vdd} 1400p {1*vdd} 1420p {0*vdd}")


def test_pulse_shorter_than_its_edges_fails():
    with pytest.raises(FilterError, match="shorter than its edges"):
        filters.pulse_source(10.0, "low")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_TFILT_S_PS", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert filters.main([str(BENCH), "--width-parameter", "tfilt_s_ps"]) == 1
    assert "SIGNOFF_TFILT_S_PS is not set" in capsys.readouterr().err


def test_waveform_ending_before_the_pulse_fails():
    waves = spice.Waves(np.array([0.0, 1e-10]), {"x": np.array([0.0, 0.0])})
    with pytest.raises(FilterError, match="does not span the pulse start"):
        filters.excursion(waves, "high", VDD, filters.START_PS * 1e-12)


def test_bench_without_device_fails():
    with pytest.raises(FilterError, match="no instance XDUT"):
        filters.bench_lines(CASES / "filter_bench_no_dut.sp")


# ------------------------------------------------------------------
# Width against the delay line, on the schematic at tt
# ------------------------------------------------------------------

# A pulse passes once it outlasts the delay line and the guard has time to switch, so
# the width must lie between the line's own delay and that delay with half added. The
# line's delay is taken from a second simulation, one step on A, on the same schematic.
def test_width_against_delay_line(pdk_root, tmp_path):
    corner = spice.read_corners(Path(__file__).parent.parent / "signoff" / "identicalvoter.limits.toml")["tt"]
    header = tmp_path / "header.spice"
    header.write_text("\n".join([*spice.model_lines(corner, pdk_root), f".temp {corner.temperature:g}",
                                 f".param vdd={corner.vdd:g}"]) + "\n")
    netlist = CELLS / "idv_tfilt_s_1.spice"

    # width of a high pulse
    runner = filters.Runner(BENCH, header, netlist, tmp_path / "search", corner.vdd, pdk_root)
    start  = filters.START_PS * 1e-12
    width  = search(lambda value: filters.excursion(runner(value, "high"), "high", corner.vdd, start) >= filters.THRESHOLD,
                    filters.EDGE_PS, filters.SEARCH_HIGH * STATED, filters.RESOLUTION_PS)

    # delay of the line on the edge that opens a high pulse
    folder = tmp_path / "line"
    folder.mkdir()
    spice.write_spiceinit(folder, pdk_root)
    deck = "\n".join([
        "* delay line of idv_tfilt_s_1",
        f".include {header}",
        f".include {netlist}",
        spice.transient_options(corner.vdd),
        "XDUT A X VDD VSS idv_tfilt_s_1",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "VA A 0 pwl(0 0 1n 0 1.02n {vdd})",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 1p 4n",
        "let ab = v(xdut.ab)",
        "let abd = v(xdut.abd)",
        "wrdata line.txt ab abd",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    spice.run(deck, folder, "line")
    waves = spice.read_waves(folder / "line.txt", ["ab", "abd"], 4e-9)
    half  = corner.vdd / 2
    line  = (spice.one_crossing(waves.time, waves["abd"], half, False, "abd")
             - spice.one_crossing(waves.time, waves["ab"], half, False, "ab")) * 1e12
    assert line < width < 1.5 * line


# ------------------------------------------------------------------
# Keeper strength, calculated and simulated
# ------------------------------------------------------------------

# Linear-region current of a series stack at 50 mV across it and full gate drive
def stack_current(devices, corner, pdk_root, folder):
    pmos = devices[0].is_pmos
    rail, gate, end = ("vdd", "0", "vdd-0.05") if pmos else ("0", "vdd", "0.05")
    lines = [f"VR rail 0 {{{rail}}}", f"VG gate 0 {{{gate}}}", f"VE end 0 {{{end}}}"]
    for index, device in enumerate(devices):
        source = "rail" if index == 0 else f"s{index}"
        drain  = "end" if index == len(devices) - 1 else f"s{index + 1}"
        lines.append(f"X{index} {drain} gate {source} rail {device.model} w={device.w}u l={device.l}u ng=1 m=1")
    folder.mkdir()
    spice.write_spiceinit(folder, pdk_root)
    run = spice.run(spice.deck("stack current", corner, pdk_root, lines,
                               ["op", "let current = abs(i(VE))", "print current"]), folder, "stack")
    return spice.printed_values(run.log, ["current"])["current"]


def series_ratio(devices):
    return 1 / sum(device.l / device.w for device in devices)


# The keeper's strength k is its W/L times k'p over the guard pull-down's W/L times k'n,
# as section 10.5.2 of the textbook chapter on digital CMOS logic circuits states it.
# k'n over k'p comes from one device of each type, and the calculated figure is compared with
# the two stacks simulated as drawn in the schematic.
def test_keeper_ratio(pdk_root, tmp_path):
    corner   = spice.read_corners(Path(__file__).parent.parent / "signoff" / "identicalvoter.limits.toml")["tt"]
    devices  = netlist.read(CELLS / "idv_tfilt_s_1.spice", "idv_tfilt_s_1").devices
    keeper   = [device for device in devices if device.is_pmos and device.gate == "gb" and "X" not in (device.drain, device.source)]
    pulldown = [device for device in devices if not device.is_pmos and {device.drain, device.source} & {"g", "gn"}]
    assert len(keeper) == 3 and len(pulldown) == 2

    unit_nmos  = replace(pulldown[0], w=1.0, l=0.13)
    unit_pmos  = replace(keeper[0], w=1.0, l=0.13)
    mobility   = (stack_current([unit_nmos], corner, pdk_root, tmp_path / "unit_nmos")
                  / stack_current([unit_pmos], corner, pdk_root, tmp_path / "unit_pmos"))
    calculated = series_ratio(keeper) / (mobility * series_ratio(pulldown))
    simulated  = (stack_current(keeper, corner, pdk_root, tmp_path / "keeper")
                  / stack_current(pulldown, corner, pdk_root, tmp_path / "pulldown"))

    assert 1 / 5 <= calculated <= 1 / 3
    assert 1 / 5 <= simulated <= 1 / 3
    assert simulated == pytest.approx(calculated, rel=0.2)
