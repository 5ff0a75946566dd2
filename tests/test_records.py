import numpy as np
import pytest

from pump import bench, records


def powerup_trace(settle_period, dump_peak, late_peak):
    # the current steps from 600 to 1000 uA a settle_period after the step, with a spike of 1 mA over
    # a fifth of every period; vx leaves vctrl by dump_peak just after the step and by late_peak at 40 us
    time = np.linspace(0, 20e-6 + 60 * bench.PERIOD, 200001)
    level = np.where(time < records.POWERUP_STEP + settle_period * bench.PERIOD, 600e-6, 1000e-6)
    spikes = 1e-3 * (((time - records.POWERUP_STEP) % bench.PERIOD) < bench.PERIOD / 5)
    vctrl = np.full(time.size, 1.5)
    vx = vctrl + dump_peak * np.exp(-((time - 1.1e-6) / 20e-9) ** 2) + late_peak * np.exp(-((time - 15e-6) / 50e-9) ** 2)
    return {"time": time, "i(vdd)": -(level + spikes), "v(vctrl)": vctrl, "v(xdut.vx)": vx}


def test_powerup_window_figures_find_the_step_of_the_mean_current():
    figures = records.powerup_window_figures(powerup_trace(settle_period=40, dump_peak=0.02, late_peak=0.003))
    assert figures["ivdd_settle_us"] == pytest.approx(40 * bench.PERIOD * 1e6, abs=1e-6)
    assert figures["final_ivdd_ua"] == pytest.approx(1200, rel=2e-3)
    assert figures["worst_dump_mv"] == pytest.approx(20, rel=1e-2)
    assert figures["worst_dump_late_mv"] == pytest.approx(3, rel=1e-2)


@pytest.mark.parametrize("early, late", [(0.02, 0.003), (0.003, 0.02)])
def test_powerup_window_worst_dump_in_either_order(early, late):
    figures = records.powerup_window_figures(powerup_trace(settle_period=5, dump_peak=early, late_peak=late))
    assert figures["worst_dump_mv"] == pytest.approx(20, rel=1e-2)
    assert figures["worst_dump_late_mv"] == pytest.approx(late * 1e3, rel=1e-2)


def test_powerup_window_figures_refuse_a_trace_that_ends_before_the_step():
    trace = powerup_trace(settle_period=5, dump_peak=0.01, late_peak=0.001)
    short = {name: values[trace["time"] < 0.9e-6] for name, values in trace.items()}
    with pytest.raises(bench.measure.MeasureError):
        records.powerup_window_figures(short)


def test_powerup_window_figures_refuse_a_trace_that_ends_before_the_late_window():
    trace = powerup_trace(settle_period=5, dump_peak=0.01, late_peak=0.001)
    short = {name: values[trace["time"] < 8e-6] for name, values in trace.items()}
    with pytest.raises(bench.measure.MeasureError):
        records.powerup_window_figures(short)



def test_range_tables_read_both_sweeps(tmp_path):
    trace = tmp_path / "range"
    (tmp_path / "range_up.txt").write_text(" v-sweep up\n 0.6 4.0e-4\n 1.5 4.01e-4\n")
    (tmp_path / "range_dn.txt").write_text(" v-sweep dn\n 0.6 3.99e-4\n 1.5 4.0e-4\n")
    tables = records.range_tables(trace)
    assert list(tables["dn"][1]) == [3.99e-4, 4.0e-4]
    assert records.point_name("up", 1.5) == "up_ua_at_1v5"


def test_range_tables_refuse_a_sweep_of_one_point(tmp_path):
    (tmp_path / "range_up.txt").write_text(" v-sweep up\n 0.6 4.0e-4\n")
    (tmp_path / "range_dn.txt").write_text(" v-sweep dn\n 0.6 3.99e-4\n 1.5 4.0e-4\n")
    with pytest.raises(bench.measure.MeasureError):
        records.range_tables(tmp_path / "range")
