import pytest

from rimec.settle import read_settle_run


def run_text(errors, done=True, range_errors=0):
    lines = ["vctrl_start_v = 3.75e-01"]
    lines += [f"error {k} {value:.9e}" for k, value in enumerate(errors)]
    lines += ["vctrl_end_v = 3.84e-01", f"range_errors = {range_errors}"]
    if done:
        lines.append("loop_model: done")
    return "\n".join(lines)


def test_reads_errors_in_order():
    errors = [30e-12 * 0.7 ** k for k in range(12)]
    figures, read = read_settle_run(run_text(errors), 12)
    assert read == pytest.approx(errors)
    assert figures["vctrl_start_v"] == pytest.approx(0.375)


def test_a_run_cut_short_fails():
    with pytest.raises(ValueError, match="end"):
        read_settle_run(run_text([1e-12] * 12, done=False), 12)
    with pytest.raises(ValueError, match="11 errors"):
        read_settle_run(run_text([1e-12] * 11), 12)


def test_a_gap_or_a_garbled_record_fails():
    text = run_text([1e-12] * 12).replace("error 5 ", "error 6 ", 1)
    with pytest.raises(ValueError, match="due"):
        read_settle_run(text, 12)
    with pytest.raises(ValueError, match="unparsed"):
        read_settle_run(run_text([1e-12] * 12).replace("error 3 ", "error x ", 1), 12)
    with pytest.raises(ValueError):
        read_settle_run(run_text([1e-12] * 12).replace("1.000000000e-12", "nan", 1), 12)


def test_range_assertion_or_missing_figure_fails():
    with pytest.raises(ValueError, match="assertions"):
        read_settle_run(run_text([1e-12] * 12, range_errors=2), 12)
    with pytest.raises(ValueError, match="vctrl_end_v"):
        read_settle_run(run_text([1e-12] * 12).replace("vctrl_end_v", "vend"), 12)
