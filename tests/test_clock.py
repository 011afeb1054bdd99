# ============================================================================
# test_clock.py  Bench clock stretch placement
# ============================================================================
import pytest

from botquil import clock


def test_cathodic_stretch_alternates_phase():
    assert clock.stretched_cycles(1, 4) == {6, 118, 206, 318}


def test_anodic_stretch_alternates_phase():
    assert clock.stretched_cycles(-1, 4) == {18, 106, 218, 306}


def test_no_stretch_at_zero_skew():
    edges = clock.rising_edges(20e-6, 400, 0, 4)
    assert edges[100] - edges[0] == pytest.approx(2e-3)


def test_stretched_period_is_two_microseconds_longer():
    edges = clock.rising_edges(20e-6, 400, 1, 4)
    assert edges[100] - edges[0] == pytest.approx(2.002e-3)
    assert edges[7] - edges[6] == pytest.approx(22e-6)
    assert edges[6] - edges[5] == pytest.approx(20e-6)


def test_events_high_for_first_half_of_each_cycle():
    edges = clock.rising_edges(20e-6, 2, 0, 1)
    changes = clock.events(edges)
    assert [level for _, level in changes] == [0, 1, 0, 1, 0]
    assert changes[1][0] == pytest.approx(20e-6 + 2.5e-9)
    assert changes[2][0] == pytest.approx(30e-6 + 2.5e-9)
    assert changes[3][0] == pytest.approx(40e-6 + 2.5e-9)


def test_events_follow_a_stretched_cycle():
    edges = clock.rising_edges(20e-6, 8, 1, 1)
    changes = clock.events(edges)
    high = [time for time, level in changes if level == 1]
    assert high[7] - high[6] == pytest.approx(22e-6)
    assert high[6] - high[5] == pytest.approx(20e-6)


def test_event_file_states():
    lines = clock.event_file(clock.rising_edges(20e-6, 1, 0, 1)).splitlines()
    assert lines[0].split() == ["0.000000000000e+00", "0s"]
    assert lines[1].endswith(" 1s") and lines[2].endswith(" 0s")
