# ------------------------------------------------------------------
# test_compare.py    comparison with the kit's composites
# ------------------------------------------------------------------

import subprocess
from pathlib import Path

import numpy as np
import pytest

from identicalvoter.models import spice
from identicalvoter.studies import compare

ROOT      = Path(__file__).resolve().parent.parent
CONFIG    = ROOT / "signoff" / "identicalvoter.toml"
KIT_CELLS = ["sg13g2_nand2_1", "sg13g2_o21ai_1", "sg13g2_a21o_1"]

# majority of A, B and C, with A the most significant bit of the code
MAJORITY = [0, 0, 0, 1, 0, 1, 1, 1]


# The kit's cells are extracted here, because the unit tests run before the
# project's cells are built. The comparison's own point is therefore taken on a composite.
@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    command = ["signoff", "extract", str(CONFIG), *KIT_CELLS, "--to", str(folder), "--out", str(folder / "logs")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.fixture(scope="module")
def typical():
    return spice.read_corners(ROOT / compare.LIMITS)["tt"]


# ------------------------------------------------------------------
# One point against a deck of its own
# ------------------------------------------------------------------

# A to Y fall of the composite of idv_mai3_1 at the smallest point, from a deck that
# measures with meas, with plain transient options and a fifth of the comparison's time step.
def test_point_against_meas_deck(extracted, typical, pdk_root, tmp_path):
    spice.write_spiceinit(tmp_path, pdk_root)

    # comparison
    points, _ = compare.transient(compare.MAI3_KIT, typical, "A", extracted, pdk_root, tmp_path, "compare")
    measured  = points[0].fall

    # own deck
    ramp = 20e-12 / 0.6
    lines = [
        "* A to Y fall of the composite, measured by meas",
        *spice.model_lines(typical, pdk_root),
        f".include {extracted / 'sg13g2_a21o_1.spice'}",
        f".include {extracted / 'sg13g2_o21ai_1.spice'}",
        f".temp {typical.temperature:g}",
        "xgate_a21o  x b_in c_in a_in supply 0 sg13g2_a21o_1",
        "xgate_o21ai y b_in c_in x supply 0 sg13g2_o21ai_1",
        f"vsupply supply 0 {typical.vdd}",
        f"vin_a a_in 0 pwl(0 0 200p 0 {200e-12 + ramp:.6e} {typical.vdd})",
        f"vin_b b_in 0 {typical.vdd}",
        "vin_c c_in 0 0",
        "cout y 0 1f",
        ".control",
        "tran 1p 1.2n",
        f"meas tran fall_delay trig v(a_in) val={typical.vdd / 2} rise=1 targ v(y) val={typical.vdd / 2} fall=1",
        "let delay = fall_delay",
        "print delay",
        "quit",
        ".endc",
        ".end",
    ]
    log = spice.run("\n".join(lines) + "\n", tmp_path, "meas").log
    reference = spice.printed_values(log, ["delay"])["delay"]

    assert 30e-12 < reference < 300e-12
    assert measured == pytest.approx(reference, rel=0.03)


# ------------------------------------------------------------------
# Failures that must not read as numbers
# ------------------------------------------------------------------

def test_garbled_waves(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" time v(a) v(y) i(vdd)\n"
                    " 0.0e+00 0.0e+00 1.2e+00 -1.0e-12\n"
                    " 1.0e-09 0.6e+00 1.2Warning: -1.0e-12\n")
    with pytest.raises(spice.SimulationError, match="no number"):
        compare.read_point(path, "A", compare.POINTS[0])


def test_missing_edge():
    point = compare.POINTS[0]
    time  = np.linspace(0, point.stop, 400)
    ramp  = np.clip((time - compare.START) / point.ramp, 0, 1) - np.clip((time - point.fall_at) / point.ramp, 0, 1)
    waves = spice.Waves(time, {"v(a)": 1.2 * ramp, "v(y)": np.full_like(time, 1.2), "i(vdd)": np.zeros_like(time)})
    with pytest.raises(spice.MeasurementError, match="does not switch"):
        compare.measure_point(waves, compare.MAI3_KIT, "A", point, 1.2)


def test_missing_leakage_value():
    lines = [f"y_{code} = {1.2 * (1 - level)}\npower_{code} = 1.8e-10" for code, level in enumerate(MAJORITY)]
    log   = "\n".join(lines).replace("power_5 = 1.8e-10", "")
    with pytest.raises(spice.SimulationError, match="no value for power_5"):
        compare.read_leakage(log, compare.MAI3_KIT, 1.2)


def test_wrong_logic_is_refused():
    lines = [f"y_{code} = {1.2 * level}\npower_{code} = 1.8e-10" for code, level in enumerate(MAJORITY)]
    with pytest.raises(compare.CompareError, match="input code 000"):
        compare.read_leakage("\n".join(lines), compare.MAI3_KIT, 1.2)


# ------------------------------------------------------------------
# Wiring of the composites
# ------------------------------------------------------------------

@pytest.mark.parametrize("design, inverting", [(compare.MAJ3_KIT, False), (compare.MAI3_KIT, True)])
def test_composite_logic(design, inverting, extracted, typical, pdk_root, tmp_path):
    spice.write_spiceinit(tmp_path, pdk_root)
    text   = compare.leakage_deck(design, typical, extracted, pdk_root)
    log    = spice.run(text, tmp_path, design.name).log
    levels = spice.printed_values(log, [f"y_{code}" for code in range(8)])
    for code, level in enumerate(MAJORITY):
        expected = (1 - level if inverting else level) * typical.vdd
        assert levels[f"y_{code}"] == pytest.approx(expected, abs=0.05 * typical.vdd), f"code {code:03b}"
