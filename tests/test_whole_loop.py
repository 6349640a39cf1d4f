import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import benchlib, whole_loop  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TARGET = 265
VDD = 1.8


def load(name):
    return whole_loop.read_log((CASES / f"whole_loop_{name}.log").read_text())


def ticks(log):
    return [trial.ticks for trial in log.trials]


# selection from the logged counts

def test_bit_0_dropped_selects_the_code_above():
    log = load("step_up")
    codes, selected = whole_loop.select_code(ticks(log), TARGET)
    assert codes == [16, 24, 20, 18, 19]
    assert selected == 19
    assert whole_loop.check_search(log, TARGET) == (19, [])


def test_bit_0_dropped_keeps_the_kept_code():
    log = load("stay")
    codes, selected = whole_loop.select_code(ticks(log), TARGET)
    assert codes == [16, 24, 20, 18, 19]
    assert selected == 18
    assert whole_loop.check_search(log, TARGET) == (18, [])


def test_bit_0_kept_weighs_the_earlier_count_of_the_code_above():
    log = load("bit0_kept")
    codes, selected = whole_loop.select_code(ticks(log), TARGET)
    assert codes == [16, 24, 20, 22, 21]
    assert selected == 22
    assert whole_loop.check_search(log, TARGET) == (22, [])

    counts = ticks(log)
    counts[4] = 267
    assert whole_loop.select_code(counts, TARGET)[1] == 21


def test_tie_keeps_lower_code():
    counts = ticks(load("stay"))
    counts[3], counts[4] = 267, 263
    assert whole_loop.select_code(counts, TARGET)[1] == 18
    counts = ticks(load("bit0_kept"))
    counts[4] = 268
    assert whole_loop.select_code(counts, TARGET)[1] == 21


def test_no_bit_kept_measures_code_zero_last():
    log = load("low_end")
    codes, selected = whole_loop.select_code(ticks(log), TARGET)
    assert codes == [16, 8, 4, 2, 1, 0]
    assert selected == 0
    assert whole_loop.check_search(log, TARGET) == (0, [])

    counts = ticks(log)
    counts[5] = 270
    assert whole_loop.select_code(counts, TARGET)[1] == 1


def test_code_31_needs_no_sixth_trial():
    log = load("top")
    codes, selected = whole_loop.select_code(ticks(log), TARGET)
    assert codes == [16, 24, 28, 30, 31]
    assert selected == 31
    assert whole_loop.check_search(log, TARGET) == (31, [])


def test_bit_kept_at_target_and_dropped_below():
    counts = [TARGET, TARGET - 1, TARGET, TARGET - 1, TARGET]
    codes, selected = whole_loop.select_code(counts, TARGET)
    assert codes == [16, 24, 20, 22, 21]
    assert selected == 21


# checks of the logged search

def test_wrong_kept_code_fails():
    log = load("step_up")
    log.code = 18
    _, failures = whole_loop.check_search(log, TARGET)
    assert len(failures) == 1 and "kept code 18" in failures[0]


def test_wrong_trial_code_fails():
    log = load("stay")
    log.trials[2].code = 28
    _, failures = whole_loop.check_search(log, TARGET)
    assert len(failures) == 1 and "trial 3" in failures[0]


def test_fault_and_target_fail():
    log = load("stay")
    log.fault = 1
    assert len(whole_loop.check_search(log, TARGET)[1]) == 1
    assert len(whole_loop.check_search(load("stay"), TARGET + 1)[1]) >= 1


def test_extra_sixth_trial_fails():
    log = load("top")
    log.trials.append(whole_loop.Trial(31, 265, 68565.0))
    log.done_ns = 68565.001
    _, failures = whole_loop.check_search(log, TARGET)
    assert len(failures) == 1 and "6 trials" in failures[0]


def test_sixth_trial_after_a_kept_code_fails():
    log = load("stay")
    log.trials.append(whole_loop.Trial(19, 263, 68565.0))
    log.done_ns = 68565.001
    _, failures = whole_loop.check_search(log, TARGET)
    assert len(failures) == 1 and "6 trials" in failures[0]


# unreadable logs

@pytest.mark.parametrize("name", ["garbled", "no_done", "missing_trial", "truncated"])
def test_bad_log_raises(name):
    with pytest.raises(ValueError):
        load(name)


def test_empty_log_raises():
    with pytest.raises(ValueError):
        whole_loop.read_log("")


def test_five_counts_with_no_bit_kept_raise():
    with pytest.raises(ValueError):
        whole_loop.select_code(ticks(load("low_end"))[:5], TARGET)


# pixel pins

def pixel_record(out_pulses, inj_fall=1000.2, code=18, stop=1300.0):
    t = np.arange(0.0, stop, 0.05)
    out = np.zeros_like(t)
    for start in out_pulses:
        out[(t >= start) & (t < start + 2.0)] = VDD
    inj = np.where((t > 200.2) & (t < inj_fall), VDD, 0.0)
    columns = [t, out, t, inj]
    for bit in range(4, -1, -1):
        columns += [t, np.full_like(t, VDD * (code >> bit & 1))]
    columns += [t, np.zeros_like(t)]
    data = np.column_stack(columns)
    data[:, 0::2] *= 1e-9
    return data


def pixel_log():
    log = load("stay")
    log.start_ns, log.done_ns, log.photon_ns = 185.0, 1000.001, 1100.0
    return log


def test_one_photon_counted_passes():
    failures = whole_loop.check_pixel(pixel_log(), pixel_record([500.0, 1020.0, 1101.0]), VDD)
    assert failures == []


def test_two_or_no_pulses_after_photon_fail():
    assert len(whole_loop.check_pixel(pixel_log(), pixel_record([1101.0, 1140.0]), VDD)) == 1
    assert len(whole_loop.check_pixel(pixel_log(), pixel_record([]), VDD)) == 1


def test_pulse_while_armed_fails():
    assert len(whole_loop.check_pixel(pixel_log(), pixel_record([1080.0, 1101.0]), VDD)) == 1


def test_injection_released_early_fails():
    failures = whole_loop.check_pixel(pixel_log(), pixel_record([1101.0], inj_fall=900.0), VDD)
    assert len(failures) == 1 and "INJ fell" in failures[0]


def test_code_not_held_fails():
    failures = whole_loop.check_pixel(pixel_log(), pixel_record([1101.0], code=17), VDD)
    assert len(failures) == 2


def test_short_record_raises():
    with pytest.raises(whole_loop.benchlib.BenchError):
        whole_loop.check_pixel(pixel_log(), pixel_record([1101.0], stop=1150.0), VDD)


# settled operating point, written here in ngspice's ascii raw form

SETTLE_HEAD = """Title: snipad whole loop operating point
Plotname: Operating Point
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\ti(vdd)\tcurrent
\t2\tv(m.xfix.xbuf.x0.msky130_fd_pr__nfet_01v8#body)\tvoltage
\t3\tv(sense)\tvoltage
\t4\tv(out)\tvoltage
Values:
 0\t1.800000000000000e+00
\t-1.171433221683170e-08
"""
SETTLE_VALUES = {
    "good": "\t1.2e-03\n\t1.799998425484719e+00\n\t-9.084015550275221e-07\n",
    "garbled": "\t1.2e-03\n\t1.79999x425484719e+00\n\t-9.084015550275221e-07\n",
    "short": "",
}


def settle_file(tmp_path, kind):
    path = tmp_path / "settle.raw"
    path.write_text(SETTLE_HEAD + SETTLE_VALUES[kind])
    return path


def test_operating_point_keeps_node_voltages(tmp_path):
    voltages = benchlib.read_operating_point(settle_file(tmp_path, "good"))
    assert voltages == pytest.approx({"vdd": 1.8, "sense": 1.799998425484719, "out": -9.084015550275221e-07})


@pytest.mark.parametrize("kind", ["garbled", "short"])
def test_bad_operating_point_raises(tmp_path, kind):
    with pytest.raises(ValueError):
        benchlib.read_operating_point(settle_file(tmp_path, kind))


def test_garbled_log_as_operating_point_raises():
    with pytest.raises(ValueError):
        benchlib.read_operating_point(CASES / "whole_loop_garbled.log")


# a record that ends after its first trial

def test_one_trial_log_reads():
    log = whole_loop.read_log((CASES / "whole_loop_one_trial.log").read_text(), trials=1)
    assert [(trial.code, trial.ticks) for trial in log.trials] == [(16, 262)]
    assert log.target == 259 and log.done_ns is None
    assert whole_loop.check_trials(log, 259) == []


def test_one_trial_log_with_wrong_code_fails():
    log = whole_loop.read_log((CASES / "whole_loop_one_trial.log").read_text(), trials=1)
    log.trials[0].code = 8
    failures = whole_loop.check_trials(log, 259)
    assert len(failures) == 1 and "trial 1" in failures[0]
    assert len(whole_loop.check_trials(log, 260)) == 2


def test_partial_trials_follow_the_counts():
    log = load("stay")
    log.trials = log.trials[:3]
    assert whole_loop.check_trials(log, TARGET) == []
    log.trials[2].code = 28
    assert len(whole_loop.check_trials(log, TARGET)) == 1


@pytest.mark.parametrize("name, trials", [("stay", 1), ("one_trial", 2), ("one_trial", 0)])
def test_wrong_record_for_its_trials_raises(name, trials):
    with pytest.raises(ValueError):
        whole_loop.read_log((CASES / f"whole_loop_{name}.log").read_text(), trials=trials)


def out_record(period_ns, stop_ns, first_ns=3.0):
    t = np.arange(0.0, stop_ns, 0.05)
    out = np.where(((t - first_ns) % period_ns < 2.0) & (t >= first_ns), VDD, 0.0)
    return np.column_stack([t * 1e-9, out])


def test_counted_period_of_a_known_loop():
    log = whole_loop.read_log((CASES / "whole_loop_one_trial.log").read_text(), trials=1)
    period, ticks = whole_loop.counted_period(log, out_record(20.3, 13600.0), 256, VDD)
    assert period == pytest.approx(20.3, abs=1e-3)
    assert ticks == pytest.approx(256 * 20.3 / 20.0, abs=0.02)
    period, _ = whole_loop.counted_period(log, out_record(40.6, 13600.0), 256, VDD)
    assert period == pytest.approx(40.6, abs=1e-3)


def test_counted_period_of_a_short_record_raises():
    log = whole_loop.read_log((CASES / "whole_loop_one_trial.log").read_text(), trials=1)
    with pytest.raises(benchlib.BenchError):
        whole_loop.counted_period(log, out_record(20.3, 4000.0), 256, VDD)


@pytest.mark.parametrize("text, trials", [("0", 0), ("1", 1), ("1.0", 1), ("5", 5)])
def test_trials_setting(monkeypatch, text, trials):
    monkeypatch.setenv("SIGNOFF_TRIALS", text)
    assert whole_loop.trials_to_run() == trials


@pytest.mark.parametrize("text", ["1.5", "6", "-1", "one"])
def test_bad_trials_setting_raises(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_TRIALS", text)
    with pytest.raises(ValueError):
        whole_loop.trials_to_run()


def test_trials_default_to_the_whole_search(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TRIALS", raising=False)
    assert whole_loop.trials_to_run() == 0
    monkeypatch.delenv("SIGNOFF_PRESCALE_BITS", raising=False)
    assert whole_loop.prescale_bits() == 4
