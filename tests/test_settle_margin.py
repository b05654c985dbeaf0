"""Known answers for the range ends' settling against ready (sweeps/settle_margin.py)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sweeps"))

import settle_margin as sm  # noqa: E402


def run(tmp_path, name, settle, dc=(0.9, 0.95), wrong=0, **extra):
    folder = tmp_path / name
    folder.mkdir()
    figures = {"wrong_symbols": wrong, "phase_err_deg": 0.3, "settle_us": settle, "tone_mv": 30.0,
               "outp_dc_v": dc[0], "outn_dc_v": dc[1], **extra}
    (folder / "post.log").write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))
    return folder


def test_margin_is_ready_less_settle():
    margin, missed = sm.judge({"settle_us": 11.25, "outp_dc_v": 1.0, "outn_dc_v": 1.0, "wrong_symbols": 0}, 19.14)
    assert margin == pytest.approx(7.89)
    assert missed == []


def test_each_aim_is_judged():
    f = {"settle_us": 17.5, "outp_dc_v": 1.25, "outn_dc_v": 0.35, "wrong_symbols": 1}
    margin, missed = sm.judge(f, 19.14)
    assert margin == pytest.approx(1.64)
    assert len(missed) == 5   # settle, margin, both DCs, a wrong symbol


def test_corner_by_longest_prefix_and_table(tmp_path):
    a = run(tmp_path, "ss_cold_amp_0.4m_fc_5meg", 12.0)
    b = run(tmp_path, "ff_hot_amp_126m_fc_7meg", 18.0)
    lines = sm.table([b, a], {"ss_cold": 19.0, "ff_hot": 19.5, "ff": 1.0})
    assert lines[2].startswith("| ff_hot_amp_126m_fc_7meg | 18.00 | 1.50 |")   # ff_hot, not ff
    assert lines[3].startswith("| ss_cold_amp_0.4m_fc_5meg | 12.00 | 7.00 |")
    assert lines[-1] == "1 of 2 runs miss an aim"


def test_missing_post_figure_and_corner_fail(tmp_path):
    folder = tmp_path / "tt_amp_4m"
    folder.mkdir()
    with pytest.raises(sm.MarginError):
        sm.read_post(folder)                      # no post.log
    (folder / "post.log").write_text("settle_us = 11\n")
    with pytest.raises(sm.MarginError):
        sm.read_post(folder)                      # figures missing
    (folder / "post.log").write_text("settle_us = eleven\n")
    with pytest.raises(sm.MarginError):
        sm.read_post(folder)                      # garbled
    good = run(tmp_path, "tt_amp_8m", 11.0)
    with pytest.raises(sm.MarginError):
        sm.table([good], {"ss_cold": 19.0})       # no ready time for tt


def test_command_line(tmp_path, capsys):
    good = run(tmp_path, "ss_cold_amp_4m", 11.0)
    assert sm.main(["settle_margin.py", str(good), "--ready", "ss_cold=19.14"]) == 0
    assert "| ss_cold_amp_4m | 11.00 | 8.14 |" in capsys.readouterr().out
    assert sm.main(["settle_margin.py", str(good)]) == 1
    assert sm.main(["settle_margin.py", str(good), "--ready", "ss_cold=x"]) == 1
