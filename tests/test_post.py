"""Refusal of a static deck by its printed span and common mode"""

import pytest

from ascr2r import measure, post

VDD = 1.8
IDEAL = 4 / 3 * 1023 / 1024 * VDD


def write_log(folder, text):
    (folder / "run.log").write_text(text)
    return folder


def test_good_span_and_common_mode_pass(tmp_path, capsys):
    print("checking a span 0.5% low and a 3 mV common mode")
    write_log(tmp_path, f"span_v = {0.995 * IDEAL:.6f}\ncommon_mode_error_mv = 3.0\n")
    post.refusal(tmp_path, VDD)
    assert "within their bounds" in capsys.readouterr().out


@pytest.mark.parametrize("span", [-IDEAL, 0.97 * IDEAL, 1.03 * IDEAL])
def test_wrong_span_is_refused(tmp_path, span):
    print(f"checking that a span of {span:.4f} V is refused")
    write_log(tmp_path, f"span_v = {span:.6f}\ncommon_mode_error_mv = 1.0\n")
    with pytest.raises(SystemExit):
        post.refusal(tmp_path, VDD)


@pytest.mark.parametrize("common", [51.0, -51.0])
def test_common_mode_is_refused_in_both_signs(tmp_path, common):
    write_log(tmp_path, f"span_v = {IDEAL:.6f}\ncommon_mode_error_mv = {common}\n")
    with pytest.raises(SystemExit):
        post.refusal(tmp_path, VDD)
    with pytest.raises(SystemExit):
        post.common_mode_refusal(tmp_path, VDD)


def test_common_mode_only_ignores_the_span(tmp_path):
    write_log(tmp_path, f"span_v = {-IDEAL:.6f}\ncommon_mode_error_mv = 2.0\n")
    post.common_mode_refusal(tmp_path, VDD)


def test_missing_or_garbled_figures_fail(tmp_path):
    print("checking a log without a span and one with a garbled figure")
    write_log(tmp_path, "common_mode_error_mv = 2.0\n")
    with pytest.raises(measure.BadRecord):
        post.refusal(tmp_path, VDD)
    write_log(tmp_path, "span_v = 2.39x\ncommon_mode_error_mv = 2.0\n")
    with pytest.raises(measure.BadRecord):
        post.refusal(tmp_path, VDD)
