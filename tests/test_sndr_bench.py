import pytest

from kapmod import sndr_bench


def row(amplitude_dbfs, sndr_db, clips1=0, clips2=0):
    return sndr_bench.Row(amplitude_dbfs, amplitude_dbfs, sndr_db, 0.6, 0.4, clips1, clips2)


def both_orders(rows):
    return [rows, list(reversed(rows))]


@pytest.mark.parametrize("rows", both_orders([row(-6, 85.4), row(-3, 90.1, clips1=5)]))
def test_a_higher_sndr_with_the_first_integrator_clipped_does_not_count(rows):
    assert sndr_bench.counted_peak(rows).amplitude_dbfs == -6


@pytest.mark.parametrize("rows", both_orders([row(-6, 85.4), row(-3, 90.1, clips2=1)]))
def test_a_higher_sndr_with_the_second_integrator_clipped_does_not_count(rows):
    assert sndr_bench.counted_peak(rows).amplitude_dbfs == -6


@pytest.mark.parametrize("rows", both_orders([row(-12, 80.2), row(-6, 85.4), row(-5, 70.0, clips1=3, clips2=2)]))
def test_the_highest_of_the_counted_amplitudes_is_the_peak(rows):
    best = sndr_bench.counted_peak(rows)
    assert (best.amplitude_dbfs, best.sndr_db) == (-6, 85.4)


def test_a_row_counts_only_with_no_clip_in_either_integrator():
    assert row(-6, 85.4).counted
    assert not row(-6, 85.4, clips1=1).counted
    assert not row(-6, 85.4, clips2=1).counted


def test_a_sweep_where_no_amplitude_counts_fails():
    with pytest.raises(sndr_bench.BenchError, match="no amplitude"):
        sndr_bench.counted_peak([row(-3, 90.1, clips1=5), row(0, 60.0, clips2=7)])
    with pytest.raises(sndr_bench.BenchError):
        sndr_bench.counted_peak([])


@pytest.mark.parametrize("clips1", [0, 4])
def test_a_row_that_is_not_finite_fails_counted_or_not(clips1):
    with pytest.raises(sndr_bench.BenchError, match="not finite"):
        sndr_bench.counted_peak([row(-6, 85.4), row(-7, float("nan"), clips1=clips1)])


def test_the_sweep_reaches_full_scale():
    assert max(sndr_bench.AMPLITUDES_DBFS) == 0
    assert {-2, -1, 0} <= set(sndr_bench.AMPLITUDES_DBFS)
