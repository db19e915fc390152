import math

import numpy as np
import pytest

from wisket.measure import MeasureError, crossing, delay, integral, read_wrdata, transition, value_at

VDD = 1.2
TAU = 50e-12


def exponential(rising, start=100e-12, stop=1e-9, points=20001):
    time = np.linspace(0, stop, points)
    settled = 1 - np.exp(-np.clip(time - start, 0, None) / TAU)
    return time, VDD * (settled if rising else 1 - settled)


def step(time, at):
    return VDD * (time >= at).astype(float)


# an RC edge by hand: 50 % after RC ln 2, 20 to 80 % in RC ln 4

@pytest.mark.parametrize("rising", [True, False])
def test_rc_edge_by_hand(rising):
    time, output = exponential(rising)
    source = step(time, 100e-12)
    assert delay(time, source, output, VDD, True, rising, 0, 1e-9) == pytest.approx(TAU * math.log(2), rel=1e-3)
    assert transition(time, output, VDD, rising, 0, 1e-9) == pytest.approx(TAU * math.log(4), rel=1e-3)


def test_transition_of_the_wrong_sense_fails():
    time, output = exponential(True)
    with pytest.raises(MeasureError, match="no falling crossing"):
        transition(time, output, VDD, False, 0, 1e-9)


# the last crossing counts, whichever edge comes first

def test_last_crossing_after_a_glitch():
    time = np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-10
    value = np.array([0, 1, 0, 0, 1, 1, 1]) * VDD
    assert crossing(time, value, VDD / 2, True, 0, 6e-10) == pytest.approx(3.5e-10)
    assert crossing(time, value, VDD / 2, False, 0, 6e-10) == pytest.approx(1.5e-10)


def test_last_crossing_after_a_glitch_the_other_way():
    time = np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-10
    value = VDD - np.array([0, 1, 0, 0, 1, 1, 1]) * VDD
    assert crossing(time, value, VDD / 2, False, 0, 6e-10) == pytest.approx(3.5e-10)
    assert crossing(time, value, VDD / 2, True, 0, 6e-10) == pytest.approx(1.5e-10)


def test_crossing_outside_the_window_is_not_taken():
    time, output = exponential(True)
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(time, output, VDD / 2, True, 0, 120e-12)


def test_window_without_samples_fails():
    time, output = exponential(True)
    with pytest.raises(MeasureError, match="no samples"):
        crossing(time, output, VDD / 2, True, 2e-9, 3e-9)


# integrals and values

def test_integral_of_a_ramp_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert integral(time, time, 0.5, 2.5) == pytest.approx((2.5**2 - 0.5**2) / 2)


@pytest.mark.parametrize("start, end", [(-1.0, 1.0), (1.0, 4.0), (2.0, 1.0)])
def test_integral_outside_the_run_fails(start, end):
    time = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(MeasureError, match="cannot integrate"):
        integral(time, time, start, end)


def test_value_just_past_the_end_fails():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert value_at(time, time, 3.0) == 3.0
    with pytest.raises(MeasureError, match="outside the run"):
        value_at(time, time, 3.001)


# wrdata files

def write(path, text):
    path.write_text(text)
    return path


def test_wrdata_is_read(tmp_path):
    path = write(tmp_path / "wave.txt", " time v(a) i(v1)\n 0 0 1e-6\n 1e-9 1.2 -2e-6\n 2e-9 1.2 0\n")
    wave = read_wrdata(path, ["v(a)", "i(v1)"])
    assert list(wave["v(a)"]) == [0, 1.2, 1.2] and wave["i(v1)"][1] == -2e-6


def test_sweep_is_read_by_its_scale(tmp_path):
    path = write(tmp_path / "sweep.txt", " v-sweep i(vsweep)\n 0 0\n 0.5 -5e-4\n 1 -1e-3\n")
    wave = read_wrdata(path, ["i(vsweep)"], scale="v-sweep")
    assert list(wave["v-sweep"]) == [0, 0.5, 1] and wave["i(vsweep)"][2] == -1e-3
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(path, ["i(vsweep)"])


def test_repeated_time_keeps_its_first_sample(tmp_path):
    path = write(tmp_path / "wave.txt", " time v(a)\n 0 0\n 1e-9 0.5\n 1e-9 0.6\n 2e-9 1\n")
    wave = read_wrdata(path, ["v(a)"])
    assert list(wave["time"]) == [0, 1e-9, 2e-9] and list(wave["v(a)"]) == [0, 0.5, 1]


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasureError, match="wrote no data"):
        read_wrdata(tmp_path / "none.txt", ["v(a)"])


@pytest.mark.parametrize("text, message", [
    (" time v(b)\n 0 0\n 1 1\n 2 1\n", "columns"),
    (" time v(a)\n 0 0\n 1 1\n 2\n", "do not fill"),
    (" time v(a)\n 0 0\n 1 nan?\n 2 1\n", "not a number"),
    (" time v(a)\n 0 0\n 1 nan\n 2 1\n", "not finite"),
    (" time v(a)\n 0 0\n 2 1\n 1 1\n", "does not run forward"),
    (" time v(a)\n", "do not fill"),
])
def test_garbled_wrdata_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(write(tmp_path / "wave.txt", text), ["v(a)"])
