# ----------------------------------------------------------------------------
# test_searching.py    PWL times of the constraint trials' inputs
# ----------------------------------------------------------------------------

import pytest

from cutoff_leakage_audit.timing import searching


def _times(waveform):
    return waveform[3:]


def _rising(times):
    return all(later > earlier for earlier, later in zip(times, times[1:]))


# ============================================================================
# Every shape of input has rising times
# ============================================================================

# ngspice only warns about PWL times that go backwards, and no error line
# catches the warning, so every time of pwl(0 l0 ta l0 tb l1 tc l1 td l2) must
# lie past the one before
@pytest.mark.parametrize("level, edges", [
    (0, []),
    (1, []),
    (0, [(0.3, 0.4, 1)]),
    (1, [(0.3, 0.4, 0), (0.9, 1.0, 1)]),
    (0, [(0.3, 0.4, 1), (0.4, 0.5, 0)]),
    (0, [(0.1, 1.1, 1), (0.6, 1.6, 0)]),
])
def test_pwl_times_rise_after_time_zero(level, edges):
    times = _times(searching.pwl(level, edges))
    assert times[0] > 0.0
    assert _rising(times)


@pytest.mark.parametrize("level", [0, 1])
def test_input_without_ramps_holds_its_level_over_rising_times(level):
    waveform = searching.pwl(level, [])
    assert waveform[:3] == (level, level, level)
    assert _rising(_times(waveform))


# ============================================================================
# Second ramp right after the first
# ============================================================================

@pytest.mark.parametrize("gap, moved", [
    (1.5e-6, False),    # clear of the 1 fs floor
    (0.5e-6, True),     # under it
    (0.0,    True),     # touching
])
def test_second_ramp_keeps_a_femtosecond_after_the_first(gap, moved):
    start = 0.4 + gap
    waveform = searching.pwl(0, [(0.3, 0.4, 1), (start, 0.6, 0)])
    times = _times(waveform)
    assert times[2] == (0.4 + 1e-6 if moved else start)
    assert _rising(times)


# ============================================================================
# Inputs the waveform cannot take
# ============================================================================

def test_pwl_of_three_ramps_is_refused():
    with pytest.raises(ValueError):
        searching.pwl(0, [(0.1, 0.2, 1), (0.3, 0.4, 0), (0.5, 0.6, 1)])


def test_wave_with_a_ramp_inside_the_one_before_is_refused():
    with pytest.raises(searching.ConstraintError, match="starts before"):
        searching.wave(0, [(0.1, 0.2, 1), (0.3, 0.4, 0), (0.3, 0.5, 1)])
