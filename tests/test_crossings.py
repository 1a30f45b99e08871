import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402


def write_log(tmp_path, bench, corner, name, text):
    folder = tmp_path / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_figures_from_deck_and_post(tmp_path):
    write_log(tmp_path, "dac", "tt", "run.log", "vp = 1.5e-01\nnot a figure\n")
    write_log(tmp_path, "dac", "tt", "post.log", "rollover_dnl_lsb = 0.0042\n")
    assert crossings.figures(tmp_path, "dac", "tt") == {"vp": 0.15, "rollover_dnl_lsb": 0.0042}


def test_missing_run_gives_no_figures(tmp_path):
    assert crossings.figures(tmp_path, "dac", "tt") == {}


def test_garbled_log_is_marked(tmp_path):
    write_log(tmp_path, "comp", "tt", "run.log", "resolve_ns = 1\nresolve_ns = 2\n")
    found = crossings.figures(tmp_path, "comp", "tt")
    assert len(found) == 1 and all(math.isnan(value) for value in found.values())


def test_table_marks_missing_figures():
    text = crossings.table("comp", {"a": {"resolve_ns": 0.5}, "b": {"resolve_ns": 2.25, "x": 1.0}}, ["a", "b"])
    lines = text.splitlines()
    assert lines[0] == "| comp | a | b |"
    assert "| resolve_ns | 0.5 | 2.25 |" in lines
    assert "| x | - | 1 |" in lines


def test_empty_bench_is_visible():
    assert "| no figure | - |" in crossings.table("bias", {"a": {}}, ["a"])


def test_rows_are_collected():
    text = "bias a: x=1\nrow bias_startup, missed on the schematic: 9 us (at most 5) at a\nNot a sign-off."
    assert crossings.rows(text) == ["bias_startup: missed on the schematic: 9 us (at most 5) at a"]


def test_figures_of_a_run_with_settings(tmp_path):
    write_log(tmp_path, "tg", "tt_vdd=1.62", "run.log", "tau_ns = 3.1\n")
    assert crossings.figures(tmp_path, "tg", "tt") == {"tau_ns": 3.1}
