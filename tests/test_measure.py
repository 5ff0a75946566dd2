import math

import numpy as np
import pytest

from pump import measure


def square(time, period, delay, high=1.2):
    return np.where(((time - delay) % period) < period / 2, high, 0.0) * (time >= delay)


def ramp_edges(times, rise=100e-12, high=1.2, stop=None):
    points = [(0.0, 0.0)]
    for edge in times:
        points += [(edge - rise / 2, 0.0), (edge + rise / 2, high), (edge + 20e-9, high), (edge + 20e-9 + rise, 0.0)]
    points.append((stop or times[-1] + 40e-9, 0.0))
    time, value = zip(*points)
    return np.array(time), np.array(value)


def test_rising_edges_interpolates_the_crossing():
    time, value = ramp_edges([10e-9, 71e-9])
    edges = measure.rising_edges(time, value, 0.6)
    assert edges == pytest.approx([10e-9, 71e-9], abs=1e-15)


def test_rising_edges_ignores_falling_edges_and_a_higher_threshold_moves_them_later():
    time, value = ramp_edges([10e-9])
    early = measure.rising_edges(time, value, 0.3)
    late = measure.rising_edges(time, value, 0.9)
    assert early.size == late.size == 1
    assert early[0] == pytest.approx(10e-9 - 25e-12, abs=1e-15)
    assert late[0] == pytest.approx(10e-9 + 25e-12, abs=1e-15)


def test_rising_edges_refuses_unequal_vectors():
    with pytest.raises(measure.MeasureError):
        measure.rising_edges([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


def test_edge_offsets_sign_follows_the_late_clock():
    ref = np.arange(10) * 61e-9
    _, late_fb = measure.edge_offsets(ref, ref + 200e-12)
    _, early_fb = measure.edge_offsets(ref, ref - 300e-12)
    assert late_fb == pytest.approx(np.full(10, 200e-12))
    assert early_fb == pytest.approx(np.full(10, -300e-12))


def test_lock_time_is_the_edge_after_the_last_offset_outside_the_tolerance():
    ref = 10e-9 + np.arange(40) * 61e-9
    offsets = np.where(np.arange(40) < 25, 400e-12 * np.cos(np.arange(40)), 20e-12)
    offsets[24] = 150e-12
    settled = measure.lock_time(ref, ref + offsets, 100e-12, ref[-1] + 30e-9)
    assert settled == pytest.approx(ref[25])


def test_lock_time_with_the_outlier_in_either_order():
    ref = 10e-9 + np.arange(20) * 61e-9
    early = np.zeros(20)
    early[3] = 500e-12
    late = np.zeros(20)
    late[15] = -500e-12
    stop = ref[-1] + 30e-9
    assert measure.lock_time(ref, ref + early, 100e-12, stop) == pytest.approx(ref[4])
    assert measure.lock_time(ref, ref + late, 100e-12, stop) == pytest.approx(ref[16])


def test_lock_time_is_the_stop_when_the_last_edge_is_out():
    ref = 10e-9 + np.arange(20) * 61e-9
    offsets = np.zeros(20)
    offsets[-1] = 2e-9
    stop = ref[-1] + 30e-9
    assert measure.lock_time(ref, ref + offsets, 100e-12, stop) == stop


def test_lock_time_refuses_a_comparison_that_ends_early():
    ref = 10e-9 + np.arange(20) * 61e-9
    with pytest.raises(measure.MeasureError):
        measure.lock_time(ref, ref, 100e-12, ref[-1] + 10e-6)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 100e-6, 10001)
    value = 1e-3 * (1 - 0.5 * np.exp(-time / 10e-6))
    settled = measure.settle_time(time, value, 1e-3, 0.02e-3)
    assert settled == pytest.approx(10e-6 * math.log(0.5 / 0.02), abs=0.02e-6)


def test_settle_time_counts_from_start_and_sees_a_late_excursion():
    time = np.linspace(0, 100e-6, 1001)
    value = np.zeros_like(time)
    value[time < 5e-6] = 1.0
    assert measure.settle_time(time, value, 0.0, 0.01, start=10e-6) == 10e-6
    value[(time > 60e-6) & (time < 61e-6)] = 0.5
    assert measure.settle_time(time, value, 0.0, 0.01, start=10e-6) == pytest.approx(61e-6)


def test_settle_time_is_infinite_when_out_at_the_end():
    time = np.linspace(0, 1, 11)
    value = np.linspace(0, 1, 11)
    assert measure.settle_time(time, value, 0.0, 0.05) == math.inf


def test_read_columns(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(" time v(ref) v(fb)\n 0 0 1\n 1e-9 0.5 1.1\n 2e-9 1.2 1.2\n")
    columns = measure.read_columns(path, ["v(ref)", "v(fb)"])
    assert columns["v(fb)"] == pytest.approx([1.0, 1.1, 1.2])
    assert columns["time"] == pytest.approx([0, 1e-9, 2e-9])


@pytest.mark.parametrize("text", [
    "",
    " time v(ref)\n 0 0\n",
    " v(ref) v(fb)\n 0 0\n",
    " time v(ref) v(fb)\n",
    " time v(ref) v(fb)\n 0 0 x\n",
    " time v(ref) v(fb)\n 0 0 1\n 1e-9 0.5\n",
    " time v(ref) v(fb)\n 0 0 1\n 0 0.5 nan\n",
    " time v(ref) v(fb)\n 1e-9 0 1\n 0 0.5 1\n",
])
def test_read_columns_refuses_missing_or_garbled_files(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ["v(ref)", "v(fb)"])


def test_read_columns_refuses_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "absent.txt", ["v(ref)"])


def test_held_within_needs_the_whole_hold_inside_the_band():
    times = np.arange(40) * 61e-9
    offsets = np.full(40, 30e-12)
    assert measure.held_within(times, offsets, 50e-12, 2e-6)
    offsets[-30] = 60e-12
    assert not measure.held_within(times, offsets, 50e-12, 2e-6)
    offsets[-30] = -60e-12
    assert not measure.held_within(times, offsets, 50e-12, 2e-6)


def test_held_within_refuses_a_trace_shorter_than_the_hold():
    times = np.arange(20) * 61e-9
    assert not measure.held_within(times, np.zeros(20), 50e-12, 2e-6)


def test_period_means_of_a_pulse_train():
    # 1 mA spikes of a fifth of each period on 0.5 mA give 0.7 mA a period; a factor of 2 or a shifted window shows
    period = 60e-9
    time = np.linspace(0, 10 * period, 10001)
    current = 0.5e-3 + 1e-3 * (((time - 3e-9) % period) < period / 5)
    starts, means = measure.period_means(time, current, period, start=2 * period)
    assert starts.size == 8
    assert starts[0] == pytest.approx(2 * period)
    assert means == pytest.approx(np.full(8, 0.7e-3), rel=2e-3)


def test_period_means_follows_a_ramp_and_drops_the_part_period():
    time = np.linspace(0, 1e-6, 101)
    starts, means = measure.period_means(time, time * 1e3, 0.3e-6, start=0.05e-6)
    assert starts.size == 3
    assert means == pytest.approx([0.2e-3, 0.5e-3, 0.8e-3], rel=1e-9)


@pytest.mark.parametrize("start, period", [(-1e-9, 1e-7), (0.0, 2e-6), (0.0, 0.0)])
def test_period_means_refuses_a_window_outside_the_samples(start, period):
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.period_means(time, np.ones(11), period, start)
