import numpy as np
import pytest

from wisket.conduction import (ConductionError, clipped, conduction, crowbar_charge, dead_time, overdrive,
                               overlap_time, positive_intervals)

VDD = 1.2
THRESHOLD = 0.4
PS = 1e-12

# A grid of 0.7 ps puts every crossing below between two samples.
TIME = np.arange(0, 600 * PS, 0.7 * PS)


def ramp(*corners):
    times, values = zip(*corners)
    return np.interp(TIME, np.array(times) * PS, values)


# The NMOS gate falls from 100 to 200 ps and crosses its threshold at 166.667 ps. The PMOS gate falls
# 100 ps long from a given start and crosses VDD less its threshold a third of the way down.
def output_rising(pmos_start_ps):
    output = np.full_like(TIME, VDD / 2)
    nmos_gate = ramp((0, VDD), (100, VDD), (200, 0), (600, 0))
    pmos_gate = ramp((0, VDD), (pmos_start_ps, VDD), (pmos_start_ps + 100, 0), (600, 0))
    nmos = conduction(TIME, "nmos", nmos_gate, output, np.zeros_like(TIME), THRESHOLD)
    pmos = conduction(TIME, "pmos", pmos_gate, output, np.full_like(TIME, VDD), THRESHOLD)
    return pmos, nmos


# the mirror image: the NMOS turns on while the PMOS turns off
def output_falling(nmos_start_ps):
    output = np.full_like(TIME, VDD / 2)
    pmos_gate = ramp((0, 0), (100, 0), (200, VDD), (600, VDD))
    nmos_gate = ramp((0, 0), (nmos_start_ps, 0), (nmos_start_ps + 100, VDD), (600, VDD))
    nmos = conduction(TIME, "nmos", nmos_gate, output, np.zeros_like(TIME), THRESHOLD)
    pmos = conduction(TIME, "pmos", pmos_gate, output, np.full_like(TIME, VDD), THRESHOLD)
    return pmos, nmos


# overlap and dead time of known intervals

def test_crossings_are_interpolated():
    pmos, nmos = output_rising(123.3333)
    assert nmos == [(pytest.approx(0.0), pytest.approx(166.6667 * PS, abs=1e-4 * PS))]
    assert pmos == [(pytest.approx(156.6667 * PS, abs=1e-4 * PS), pytest.approx(TIME[-1]))]


@pytest.mark.parametrize("edge", [output_rising, output_falling])
def test_ten_picoseconds_of_overlap_in_either_order(edge):
    pmos, nmos = edge(123.3333)
    assert overlap_time(pmos, nmos) == pytest.approx(10 * PS, abs=1e-4 * PS)
    assert overlap_time(nmos, pmos) == pytest.approx(10 * PS, abs=1e-4 * PS)
    assert dead_time(pmos, nmos) == pytest.approx(-10 * PS, abs=1e-4 * PS)
    assert dead_time(nmos, pmos) == pytest.approx(-10 * PS, abs=1e-4 * PS)


@pytest.mark.parametrize("edge", [output_rising, output_falling])
def test_one_picosecond_apart_in_either_order(edge):
    pmos, nmos = edge(134.3333)
    assert overlap_time(pmos, nmos) == 0
    assert overlap_time(nmos, pmos) == 0
    assert dead_time(pmos, nmos) == pytest.approx(1 * PS, abs=1e-4 * PS)
    assert dead_time(nmos, pmos) == pytest.approx(1 * PS, abs=1e-4 * PS)


# one cycle: the dead time is the smaller of its two gaps, whichever edge has it
@pytest.mark.parametrize("rising_gap, falling_gap", [(3, 10), (10, 3)])
def test_dead_time_is_the_least_gap_of_the_cycle(rising_gap, falling_gap):
    nmos = [(0.0, 100 * PS), ((300 + falling_gap) * PS, 600 * PS)]
    pmos = [((100 + rising_gap) * PS, 300 * PS)]
    assert dead_time(pmos, nmos) == pytest.approx(3 * PS)
    assert dead_time(nmos, pmos) == pytest.approx(3 * PS)
    assert overlap_time(pmos, nmos) == 0


# each half cycle gives the dead time of its own edge
@pytest.mark.parametrize("rising_gap, falling_gap", [(3, 10), (10, 3)])
def test_dead_time_of_each_edge(rising_gap, falling_gap):
    nmos = [(0.0, 100 * PS), ((300 + falling_gap) * PS, 600 * PS)]
    pmos = [((100 + rising_gap) * PS, 300 * PS)]
    rising = dead_time(clipped(pmos, 0, 200 * PS), clipped(nmos, 0, 200 * PS))
    falling = dead_time(clipped(pmos, 200 * PS, 600 * PS), clipped(nmos, 200 * PS, 600 * PS))
    assert (rising, falling) == (pytest.approx(rising_gap * PS), pytest.approx(falling_gap * PS))


def test_clipping_keeps_only_the_window():
    assert clipped([(0.0, 2.0), (3.0, 5.0), (6.0, 7.0)], 1.0, 4.0) == [(1.0, 2.0), (3.0, 4.0)]
    with pytest.raises(ConductionError, match="empty"):
        clipped([(0.0, 2.0)], 4.0, 4.0)


@pytest.mark.parametrize("first, second", [(-5, 20), (20, -5)])
def test_overlap_on_one_edge_rules_the_dead_time(first, second):
    nmos = [(0.0, 100 * PS), ((300 - second) * PS, 600 * PS)]
    pmos = [((100 - first) * PS, 300 * PS)]
    assert dead_time(pmos, nmos) == pytest.approx(-20 * PS)
    assert overlap_time(pmos, nmos) == pytest.approx(20 * PS)


# overdrive against the lower channel terminal of an NMOS and the higher of a PMOS

@pytest.mark.parametrize("kind, gate, expected", [("nmos", 1.0, 0.5), ("pmos", 0.2, 0.6)])
def test_overdrive_whichever_terminal_comes_first(kind, gate, expected):
    low, high = np.array([0.1]), np.array([1.2])
    assert overdrive(kind, np.array([gate]), low, high, THRESHOLD) == pytest.approx(expected)
    assert overdrive(kind, np.array([gate]), high, low, THRESHOLD) == pytest.approx(expected)


def test_gate_below_its_threshold_never_conducts():
    gate = np.full_like(TIME, THRESHOLD)
    assert conduction(TIME, "nmos", gate, np.full_like(TIME, VDD), np.zeros_like(TIME), THRESHOLD) == []


def test_sample_on_the_threshold_splits_nothing():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert positive_intervals(time, np.array([-1.0, 1.0, 0.0, 1.0, -1.0])) == [(0.5, 3.5)]


# crowbar charge by hand

def test_crowbar_charge_of_constant_currents():
    pmos, nmos = output_rising(123.3333)
    pmos_current = np.full_like(TIME, 2e-3)
    nmos_current = np.full_like(TIME, -1e-3)
    charge = crowbar_charge(TIME, pmos_current, nmos_current, pmos, nmos)
    assert charge == pytest.approx(1e-3 * 10 * PS, rel=1e-4)
    assert crowbar_charge(TIME, nmos_current, pmos_current, nmos, pmos) == pytest.approx(charge)


# Over the 10 ps of overlap one current rises from 0 to 3 mA and the other falls from 3 mA to 0, so the
# smaller of the two is a triangle of 1.5 mA and 10 ps, 7.5 fC, less the tip that falls between samples.
def test_crowbar_charge_of_crossing_currents():
    pmos, nmos = output_rising(123.3333)
    on, off = 156.6667, 166.6667
    pmos_current = ramp((0, 0), (on, 0), (off, 3e-3), (600, 3e-3))
    nmos_current = ramp((0, 3e-3), (on, 3e-3), (off, 0), (600, 0))
    assert crowbar_charge(TIME, pmos_current, nmos_current, pmos, nmos) == pytest.approx(7.5e-15, rel=2e-3)


def test_no_overlap_no_charge():
    pmos, nmos = output_rising(134.3333)
    current = np.full_like(TIME, 1e-3)
    assert crowbar_charge(TIME, current, current, pmos, nmos) == 0


# garbled input

@pytest.mark.parametrize("time, values, words", [
    (np.array([0.0, 1.0, 2.0]), np.array([1.0, 1.0]), "2 values against 3 times"),
    (np.array([0.0, 2.0, 1.0]), np.array([1.0, 1.0, 1.0]), "times do not increase"),
    (np.array([0.0, 1.0, 1.0]), np.array([1.0, 1.0, 1.0]), "times do not increase"),
    (np.array([]), np.array([]), "at least two samples"),
    (np.array([0.0, 1.0, 2.0]), np.array([1.0, np.nan, 1.0]), "not finite"),
])
def test_garbled_waveform_fails(time, values, words):
    with pytest.raises(ConductionError, match=words):
        conduction(time, "nmos", values, values, values, THRESHOLD)


def test_garbled_currents_fail():
    pmos, nmos = output_rising(123.3333)
    with pytest.raises(ConductionError, match="values against"):
        crowbar_charge(TIME, np.ones(3), np.ones_like(TIME), pmos, nmos)


def test_unknown_kind_fails():
    with pytest.raises(ConductionError, match="the kind 'pnp'"):
        conduction(TIME, "pnp", TIME, TIME, TIME, THRESHOLD)


@pytest.mark.parametrize("first, second", [([], [(0.0, 1.0)]), ([(0.0, 1.0)], [])])
def test_device_that_never_conducts_has_no_dead_time(first, second):
    with pytest.raises(ConductionError, match="never conducts"):
        dead_time(first, second)
