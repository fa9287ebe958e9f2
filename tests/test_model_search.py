# ------------------------------------------------------------------------------
# test_model_search.py   band search on invented curves
# ------------------------------------------------------------------------------

from math import nan

import pytest

from model.checks import ModelError
from model.search import band_search, fb_count

F_REF = 250e6


def geometric(lowest=2.0e9, ratio=1.3):
    return [lowest * ratio ** band for band in range(8)]


def with_counts(low_band, low_count, high_count, n_ratio=16):
    # bands below and above low_band keep rising by 1.3
    target = n_ratio * F_REF
    bands = geometric()
    bands[low_band] = target * low_count / 32
    bands[low_band + 1] = target * high_count / 32
    for band in range(low_band - 1, -1, -1):
        bands[band] = bands[band + 1] / 1.3
    for band in range(low_band + 2, 8):
        bands[band] = bands[band - 1] * 1.3
    return bands


# ------------------------------------------------------------------------------
# Counting
# ------------------------------------------------------------------------------

def test_count_at_target_and_phase():
    assert fb_count(4e9, 16) == 32
    assert fb_count(4e9 * 31.5 / 32, 16) == 32
    assert fb_count(4e9 * 31.5 / 32, 16, phase=0.6) == 31
    assert fb_count(8e9, 16) == 64
    assert fb_count(2e9, 16) == 16


# ------------------------------------------------------------------------------
# Search rules
# ------------------------------------------------------------------------------

def test_first_step_is_band_four_and_binary():
    result = band_search(with_counts(4, 30, 36), 16)
    assert [band for band, _ in result.steps] == [4, 6, 5]
    assert result.band == 4
    assert result.cycles == 3 * 40


@pytest.mark.parametrize("low_count, high_count, expected", [
    (30, 34, 2),            # tie falls to the lower band
    (31, 34, 2),
    (29, 33, 3),
    (28, 32, 3),
])
def test_nearer_count_wins_both_orders(low_count, high_count, expected):
    result = band_search(with_counts(2, low_count, high_count), 16)
    assert result.band == expected
    counted = dict(result.steps)
    assert counted[2] == low_count and counted[3] == high_count


def test_top_end_keeps_band_seven_without_fourth_window():
    bands = geometric(0.7e9)        # band 7 at 4.39 GHz
    assert fb_count(bands[7], 20) < 32
    result = band_search(bands, 20)
    assert [band for band, _ in result.steps] == [4, 6, 7]
    assert result.band == 7
    assert result.cycles == 120


def test_bottom_end_counts_band_zero_in_a_fourth_window():
    bands = with_counts(0, 30, 36, n_ratio=10)
    result = band_search(bands, 10)
    assert [band for band, _ in result.steps] == [4, 2, 1, 0]
    assert result.band == 0
    assert result.cycles == 160

    bands = with_counts(0, 26, 33, n_ratio=10)
    assert band_search(bands, 10).band == 1


def test_lower_ratio_picks_lower_band():
    bands = geometric()
    high = band_search(bands, 20).band
    low = band_search(bands, 10).band
    assert low < high


def test_window_phases_move_a_count_by_one():
    bands = with_counts(3, 31.5, 36)
    early = band_search(bands, 16, phase=0.0)
    late = band_search(bands, 16, phase=[0.0, 0.0, 0.0, 0.0])
    assert early == late
    assert dict(band_search(bands, 16, phase=0.6).steps)[3] == 31
    assert dict(early.steps)[3] == 32


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bands", [
    geometric()[:7],
    geometric()[:3] + [nan] + geometric()[4:],
    geometric()[:3] + [geometric()[2]] + geometric()[4:],
    list(reversed(geometric())),
    [],
])
def test_garbled_bands_raise(bands):
    with pytest.raises(ModelError):
        band_search(bands, 16)


@pytest.mark.parametrize("arguments", [
    dict(n_ratio=16.5), dict(n_ratio=0), dict(phase=1.2), dict(phase=[]), dict(f_ref=nan),
])
def test_garbled_settings_raise(arguments):
    settings = dict(n_ratio=16, **{key: value for key, value in arguments.items()
                                   if key != "n_ratio"})
    if "n_ratio" in arguments:
        settings["n_ratio"] = arguments["n_ratio"]
    with pytest.raises(ModelError):
        band_search(geometric(), **settings)
