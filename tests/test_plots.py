import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "tests" / "cases" / "plots" / "spec"

loader = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(loader)
loader.loader.exec_module(plots)


def test_codes_in_level_order():
    assert plots.codes(SPEC, "tt") == [23, 47, 71, 95, 119, 142, 166, 190]


def test_gain_points_sorted_by_swing_whatever_the_print_order():
    swing, gain = plots.gain_curve(SPEC, "tt")
    assert list(swing) == [0, 200, 400]
    assert list(gain) == [72.0, 70.1, 58.5]


def test_droop_window_counts_from_the_release():
    time, vod = plots.droop_window(SPEC, "tt")
    assert time[0] == pytest.approx(-10.0)
    at_20 = vod[abs(time - 20.0).argmin()]
    assert at_20 == pytest.approx(120.0, rel=1e-3)


def test_missing_corner_fails():
    with pytest.raises(plots.RunDataError):
        plots.codes(SPEC, "ss_cold")


def test_missing_level_fails(tmp_path):
    folder = tmp_path / "channel" / "tt"
    folder.mkdir(parents=True)
    text = (SPEC / "channel" / "tt" / "post.log").read_text()
    (folder / "post.log").write_text(text.replace("code_lvl5 = 119\n", ""))
    with pytest.raises(plots.RunDataError, match="code_lvl5"):
        plots.codes(tmp_path, "tt")


def test_garbled_droop_table_fails(tmp_path):
    shutil.copytree(SPEC, tmp_path / "spec")
    (tmp_path / "spec" / "droop" / "tt" / "droop_window.txt").write_text("time vod\nnot numbers\n")
    with pytest.raises(plots.RunDataError):
        plots.droop_window(tmp_path / "spec", "tt")
