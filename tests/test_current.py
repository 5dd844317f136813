import numpy as np
import pytest

from heacal.current import average, conversion_windows


def test_average_of_a_pulse_train():
    time = np.linspace(0, 4e-6, 4001)
    current = np.where((time % 1e-6) < 0.25e-6, 4e-6, 0.0)
    assert average(time, current, 0.0, 4e-6) == pytest.approx(1e-6, rel=0.01)


def test_average_respects_the_window():
    time = np.linspace(0, 2e-6, 2001)
    current = np.where(time < 1e-6, 3e-6, 1e-6)
    assert average(time, current, 0.0, 1e-6) == pytest.approx(3e-6, rel=0.01)
    assert average(time, current, 1e-6, 2e-6) == pytest.approx(1e-6, rel=0.01)


@pytest.mark.parametrize("start, stop", [(1e-6, 1e-6), (2e-6, 1e-6), (-1e-6, 1e-6), (0.0, 3e-6)])
def test_bad_window_fails(start, stop):
    time = np.linspace(0, 2e-6, 11)
    with pytest.raises(ValueError):
        average(time, np.ones(11), start, stop)


def test_windows_are_whole_conversions():
    time = np.linspace(0, 10e-6, 10001)
    dvalid = np.where((time % 2e-6) > 1.9e-6, 1.5, 0.0)
    windows = conversion_windows(time, dvalid, 0.75, 2)
    assert len(windows) == 2
    for start, stop in windows:
        assert stop - start == pytest.approx(2e-6, rel=1e-3)


def test_too_few_conversions_fail():
    time = np.linspace(0, 3e-6, 3001)
    dvalid = np.where((time % 2e-6) > 1.9e-6, 1.5, 0.0)
    with pytest.raises(ValueError):
        conversion_windows(time, dvalid, 0.75, 2)


def test_windows_start_after_calibration():
    time = np.linspace(0, 10e-6, 10001)
    dvalid = np.where((time % 2e-6) > 1.9e-6, 1.5, 0.0)
    windows = conversion_windows(time, dvalid, 0.75, 2, after=4.5e-6)
    assert windows[0][0] > 4.5e-6
    with pytest.raises(ValueError):
        conversion_windows(time, dvalid, 0.75, 2, after=6.5e-6)
