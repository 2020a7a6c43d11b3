import pytest

from rimec.settle import read_choice, read_settle_run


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


def choice_text(**changes):
    figures = {"lock_cycles": 394, "band": 2, "trim": 13, "trim_clamp": 0, "trim_timeout": 0,
               "locked_after": 1, "range_errors": 0}
    figures.update(changes)
    lines = [f"{name} = {value}" for name, value in figures.items() if value is not None]
    return "\n".join(lines + ["loop_rimec: done"])


def test_reads_the_logics_choice():
    choice = read_choice(choice_text(band=5, trim=31, trim_clamp=1))
    assert (choice["band"], choice["trim"], choice["trim_clamp"], choice["lock_cycles"]) == (5, 31, 1, 394)


def test_a_choice_without_lock_or_end_fails():
    with pytest.raises(ValueError, match="did not lock"):
        read_choice("model text\nlock_cycles = none\n")
    with pytest.raises(ValueError, match="end"):
        read_choice(choice_text().replace("loop_rimec: done", ""))
    with pytest.raises(ValueError, match="dropped lock"):
        read_choice(choice_text(locked_after=0))


def test_a_choice_with_a_figure_missing_garbled_or_out_of_range_fails():
    with pytest.raises(ValueError, match="no trim_timeout"):
        read_choice(choice_text(trim_timeout=None))
    with pytest.raises(ValueError, match="not a number"):
        read_choice(choice_text(trim="x"))
    with pytest.raises(ValueError, match="not an integer"):
        read_choice(choice_text(trim=12.5))
    with pytest.raises(ValueError, match="out of range"):
        read_choice(choice_text(band=8))
    with pytest.raises(ValueError, match="assertions"):
        read_choice(choice_text(range_errors=1))


def test_the_end_line_is_the_callers():
    errors = [30e-12 * 0.7 ** k for k in range(12)]
    text = run_text(errors).replace("loop_model: done", "loop_rimec: done")
    with pytest.raises(ValueError, match="end"):
        read_settle_run(text, 12)
    assert read_settle_run(text, 12, done="loop_rimec: done")[1] == pytest.approx(errors)
