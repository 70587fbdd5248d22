# ------------------------------------------------------------------
# test_measure.py    delay, slew and charge on constructed waveforms
# ------------------------------------------------------------------

import numpy as np
import pytest

from identicalvoter.models.spice import MeasurementError, Waves, charge, crossings, measure_edge, settled

VDD = 1.2


def ramp(start, end, rising):
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return [(0.0, low), (start, low), (end, high), (10.0, high)]


def waves(stimulus, response, extra=()):
    # an uneven grid, so that no crossing lands on a sample by design
    time = np.unique(np.concatenate([np.linspace(0.0, 10.0, 397), [point for point, _ in stimulus + response], extra]))
    shape = {name: np.interp(time, *zip(*points)) for name, points in (("a", stimulus), ("y", response))}
    return Waves(time, shape)


# ------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------

def test_crossing_between_samples():
    time   = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.3, 0.9, 1.2])
    assert crossings(time, values, 0.6, True) == pytest.approx([1.5])
    assert len(crossings(time, values, 0.6, False)) == 0


def test_crossing_just_past_threshold():
    time   = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 0.6 + 1e-9, 1.2])
    assert crossings(time, values, 0.6, True) == pytest.approx([1.0], abs=1e-8)


def test_crossing_on_a_sample():
    time   = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([1.2, 0.6, 0.6, 0.0])
    assert crossings(time, values, 0.6, False) == pytest.approx([1.0])


def test_edge_just_past_upper_threshold():
    stimulus = ramp(1.0, 1.1, True)
    response = [(0.0, 0.0), (1.2, 0.0), (1.5, 0.8 * VDD + 1e-6), (10.0, 0.8 * VDD + 1e-6)]
    edge = measure_edge(waves(stimulus, response), "a", "y", VDD, 0.5, 9.0)
    assert edge.rising
    assert edge.delay == pytest.approx(1.2 + 0.3 * 0.5 / 0.8 - 1.05, rel=1e-4)


def test_edge_short_of_upper_threshold():
    stimulus = ramp(1.0, 1.1, True)
    response = [(0.0, 0.0), (1.2, 0.0), (1.5, 0.8 * VDD - 1e-6), (10.0, 0.8 * VDD - 1e-6)]
    with pytest.raises(MeasurementError, match="crosses 0.96 V rising 0 times"):
        measure_edge(waves(stimulus, response), "a", "y", VDD, 0.5, 9.0)


# ------------------------------------------------------------------
# Delay and transition, both senses and both orders
# ------------------------------------------------------------------

# Input 50 % at 1.05 ns. Output edge of 0.3 ns, so 50 % at its middle and 20 % to 80 % over 0.18 ns.
@pytest.mark.parametrize("input_rising", [True, False])
@pytest.mark.parametrize("output_rising", [True, False])
def test_edge_after_input(input_rising, output_rising):
    measured = measure_edge(waves(ramp(1.0, 1.1, input_rising), ramp(1.2, 1.5, output_rising)), "a", "y", VDD, 0.5, 9.0)
    assert measured.rising == output_rising
    assert measured.delay == pytest.approx(1.35 - 1.05, rel=1e-9)
    assert measured.transition == pytest.approx(0.18, rel=1e-9)


# A slow input edge whose output crosses its middle before the input does gives a negative delay.
@pytest.mark.parametrize("input_rising", [True, False])
@pytest.mark.parametrize("output_rising", [True, False])
def test_edge_before_input(input_rising, output_rising):
    measured = measure_edge(waves(ramp(1.0, 3.0, input_rising), ramp(1.6, 1.7, output_rising)), "a", "y", VDD, 0.5, 9.0)
    assert measured.delay == pytest.approx(1.65 - 2.0, rel=1e-9)
    assert measured.transition == pytest.approx(0.06, rel=1e-9)


def test_glitch_fails():
    response = [(0.0, 0.0), (1.2, 0.0), (1.3, VDD), (1.4, 0.1), (1.5, VDD), (10.0, VDD)]
    with pytest.raises(MeasurementError, match="2 times"):
        measure_edge(waves(ramp(1.0, 1.1, True), response), "a", "y", VDD, 0.5, 9.0)


def test_output_that_stays_fails():
    with pytest.raises(MeasurementError, match="y does not switch"):
        measure_edge(waves(ramp(1.0, 1.1, True), [(0.0, 0.0), (10.0, 0.0)]), "a", "y", VDD, 0.5, 9.0)


def test_edge_outside_window_fails():
    with pytest.raises(MeasurementError, match="y does not switch"):
        measure_edge(waves(ramp(1.0, 1.1, True), ramp(6.0, 6.2, True)), "a", "y", VDD, 0.5, 5.0)


# ------------------------------------------------------------------
# Charge and settling
# ------------------------------------------------------------------

def test_charge_less_standing_current():
    time    = np.array([0.0, 1.0, 1.0 + 1e-9, 2.0, 2.0 + 1e-9, 5.0])
    current = np.array([1e-9, 1e-9, 3e-9, 3e-9, 1e-9, 1e-9])
    found   = Waves(time, {"i": current})
    assert charge(found, "i", 0.5, 4.0) == pytest.approx(2e-9, rel=1e-6)


def test_settled():
    found = Waves(np.array([0.0, 1.0]), {"y": np.array([0.0, 1.19])})
    settled(found, "y", 1.0, VDD, 0.02)
    with pytest.raises(MeasurementError, match="not settled"):
        settled(found, "y", 0.5, VDD, 0.02)
