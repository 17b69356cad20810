# Stage 1 and 2 settling bench tests

import numpy
import pytest

from parzel import MeasurementError
from parzel.settling import NORMAL_PERIODS, PERIOD, STRETCH, clock_pwl, deck, fractions
from parzel.waveforms import Table


def test_clock_stretches_one_low_half():
    words = clock_pwl(1.8).removeprefix("pwl(").removesuffix(")").split()
    points = list(zip(map(float, words[0::2]), map(float, words[1::2])))
    rises = [later[0] for earlier, later in zip(points, points[1:]) if later[1] > earlier[1]]
    gaps = numpy.diff(rises)
    assert gaps[:NORMAL_PERIODS] == pytest.approx([PERIOD] * NORMAL_PERIODS)
    assert gaps[-1] == pytest.approx(PERIOD + STRETCH)
    assert all(later[0] >= earlier[0] for earlier, later in zip(points, points[1:]))


def record(high_normal, low_normal, settle_time=None):
    """PH2E falling in the middle of each low half, H1 and L1 stepping to their settled values late."""
    time = numpy.arange(0, (NORMAL_PERIODS + 1) * PERIOD + STRETCH + 10e-9, 0.1e-9)
    low_ends = [(cycle + 1) * PERIOD for cycle in range(NORMAL_PERIODS)] + [(NORMAL_PERIODS + 1) * PERIOD + STRETCH]
    ph2e = numpy.zeros_like(time)
    for end in low_ends:
        ph2e[(time > end - 20e-9) & (time < end - 4e-9)] = 1.8
    late = NORMAL_PERIODS * PERIOD + 100e-9 if settle_time is None else settle_time
    h = numpy.where(time < late, high_normal, 0.25)
    l = numpy.where(time < late, -low_normal, -0.25)
    zero = numpy.zeros_like(time)
    columns = [time, h, zero, l, zero, ph2e, zero + 1.8]
    return Table(["time", "v(h1p)", "v(h1n)", "v(l1p)", "v(l1n)", "v(ph2e)", "v(vdd)"],
                 numpy.column_stack(columns), "test")


def test_fractions_of_known_settling():
    high, low = fractions(record(0.24, 0.2475))
    assert high == pytest.approx(0.96)
    assert low == pytest.approx(0.99)
    # swapped: the same two fractions the other way round
    high, low = fractions(record(0.2475, 0.24))
    assert (high, low) == pytest.approx((0.99, 0.96))


def test_fractions_refuse_a_record_without_the_stretch():
    table = record(0.24, 0.24)
    short = Table(table.names, table.data[table.data[:, 0] < NORMAL_PERIODS * PERIOD + 60e-9], "short")
    with pytest.raises(MeasurementError):
        fractions(short)


def test_deck_sets_both_gain_trims():
    text = deck("/root", "h", "n", 1.8, 0.03, 31)
    assert "vtrim_g14 g14 0 dc 1.8" in text and "vtrim_g24 g24 0 dc 1.8" in text
    assert "vtrim_g10 g10 0 dc 1.8" in text and "vtrim_osh24 osh24 0 dc 0" in text
    assert "{vincm + 0.015}" in text
