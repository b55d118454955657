import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "channel_known.txt"

spec = importlib.util.spec_from_file_location("channel_post", ROOT / "benches" / "channel_post.py")
channel_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(channel_post)


def run(text):
    return dict(channel_post.figures(*channel_post.parse(text)))


def known_text():
    return CASE.read_text()


def replace_field(text, period, key, value):
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == ["window", str(period)]:
            index = fields.index(key)
            fields[index + 1] = str(value)
            line = " ".join(fields)
        lines.append(line)
    return "\n".join(lines) + "\n"


def scale_held(text, factor):
    for period in range(1, 11):
        line = next(line for line in text.splitlines() if line.split()[:2] == ["window", str(period)])
        fields = line.split()
        held = float(fields[fields.index("held_mv") + 1])
        text = replace_field(text, period, "held_mv", held * factor)
    return text


# KNOWN ANSWER
# Level 5 holds 188.28125 mV, which is 120.5 LSB, and reads code 122, so its error is
# 2.0 LSB. The endpoint line through codes 24 and 191 passes 119.43 at level 5.

def test_known_answer():
    result = run(known_text())
    assert result["code_err_lsb"] == pytest.approx(2.0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(122 - (24 + 4 * 167 / 7), abs=1e-9)
    assert result["code_top"] == 191
    assert result["code_bottom"] == 24
    assert result["code_zero"] == 2
    assert result["tsel_err_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert result["code_lvl5"] == 122
    assert result["held_lvl5_mv"] == pytest.approx(188.28125)
    assert result["held_lvl8_mv"] == pytest.approx(300.0)
    assert result["rejoin_peak_mv"] == pytest.approx(390.4)
    assert result["sampled_lvl3_mv"] == pytest.approx(111.71875)
    assert result["sampled_lvl8_mv"] == pytest.approx(300.0)
    assert result["sample_err_lsb"] == pytest.approx(-0.5, abs=1e-9)
    assert result["delay_edge_to_top_ps"] == pytest.approx(421)
    assert result["delay_rstd_to_smp_ps"] == pytest.approx(117)
    assert result["delay_top_to_smp_ps"] == pytest.approx(330)
    assert result["delay_smp_to_rsti_ps"] == pytest.approx(149)
    assert result["delay_smp_to_ref_ps"] == pytest.approx(190)
    assert result["delay_rsti_to_hold_ps"] == pytest.approx(171)
    assert result["analog_power_uw"] == pytest.approx(1.2 * 150 + 0.8 * 10 + 0.6 * 2.5, abs=1e-9)


def test_main_prints_each_figure_once(capsys):
    assert channel_post.main(["channel_post.py", str(CASE)]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert len(names) == len(set(names))
    assert {"code_err_lsb", "inl_lsb", "analog_power_uw", "code_lvl1", "held_lvl8_mv"} <= set(names)
    assert "power_uw" not in names


# FACTOR OF TWO AND SIGN

def test_held_doubled_is_caught():
    assert run(scale_held(known_text(), 2))["code_err_lsb"] > 100


def test_held_halved_is_caught():
    assert run(scale_held(known_text(), 0.5))["code_err_lsb"] > 50


def test_held_sign_swapped_is_caught():
    assert run(scale_held(known_text(), -1))["code_err_lsb"] > 300


def test_current_sign_swapped_fails(tmp_path, capsys):
    text = known_text().replace("vdd 1.2 150.0", "vdd 1.2 -150.0")
    assert fails(text, tmp_path, capsys)


@pytest.mark.parametrize("vrefn_ua, vcm_ua", [(-5.0, 2.5), (2.5, -5.0)])
def test_sinking_reference_counts_zero(vrefn_ua, vcm_ua):
    text = known_text().replace("vrefn 0.4 -5.0 vcm 0.6 2.5", f"vrefn 0.4 {vrefn_ua} vcm 0.6 {vcm_ua}")
    expected = 1.2 * 150 + 0.8 * 10 + 0.4 * max(vrefn_ua, 0) + 0.6 * max(vcm_ua, 0)
    assert run(text)["analog_power_uw"] == pytest.approx(expected)


def test_rejoin_peak_is_the_full_scale_window():
    # Window 3 holds level 8. A larger value in another window is not the 8/8 figure.
    text = replace_field(known_text(), 3, "rejoin_mv", 410.0)
    text = replace_field(text, 7, "rejoin_mv", 450.0)
    assert run(text)["rejoin_peak_mv"] == pytest.approx(410.0)


def test_tsel_code_off_by_one_lsb():
    text = replace_field(known_text(), 10, "code", 97)
    assert run(text)["tsel_err_lsb"] == pytest.approx(1.5)


# WORST CASES IN BOTH ORDERS

@pytest.mark.parametrize("first, second", [(2, 4), (4, 2)])
def test_worst_code_error_in_either_window(first, second):
    text = replace_field(known_text(), 5, "code", 120)
    text = replace_field(text, 4, "code", 24 + first)
    text = replace_field(text, 6, "code", 48 + second)
    assert run(text)["code_err_lsb"] == pytest.approx(max(first, second) + 0.5)


# Window 2 holds level 4 at 150 mV and window 8 level 3 at 112.5 mV.
@pytest.mark.parametrize("first, second", [(2.0, -3.0), (-3.0, 2.0)])
def test_largest_sample_error_keeps_its_sign(first, second):
    text = replace_field(known_text(), 2, "sampled_mv", 150.0 + first * channel_post.LSB_MV)
    text = replace_field(text, 8, "sampled_mv", 112.5 + second * channel_post.LSB_MV)
    assert run(text)["sample_err_lsb"] == pytest.approx(-3.0)


def test_sample_error_follows_the_sampled_side():
    # A sample that lost a tenth of its charge reads low by a tenth of the held level.
    text = replace_field(known_text(), 3, "sampled_mv", 270.0)
    text = replace_field(text, 8, "sampled_mv", 112.5)
    assert run(text)["sample_err_lsb"] == pytest.approx(-30.0 / channel_post.LSB_MV)


@pytest.mark.parametrize("delay", channel_post.DELAYS)
@pytest.mark.parametrize("first, second", [(90.0, 60.0), (60.0, 90.0)])
def test_shortest_delay_in_either_window(delay, first, second):
    text = replace_field(known_text(), 3, delay, first)
    text = replace_field(text, 7, delay, second)
    assert run(text)[f"delay_{delay}"] == pytest.approx(60.0)


@pytest.mark.parametrize("delay", channel_post.DELAYS)
def test_reversed_order_stays_negative(delay):
    text = replace_field(known_text(), 6, delay, -25.0)
    assert run(text)[f"delay_{delay}"] == pytest.approx(-25.0)


@pytest.mark.parametrize("low, high", [(3, 0), (0, 3)])
def test_inl_picks_the_larger_bow(low, high):
    text = replace_field(known_text(), 5, "code", 119)
    text = replace_field(text, 6, "code", 48 + low)
    text = replace_field(text, 8, "code", 72 - high)
    line = {2: 24 + 167 / 7, 3: 24 + 2 * 167 / 7}
    expected = max(abs(48 + low - line[2]), abs(72 - high - line[3]))
    assert run(text)["inl_lsb"] == pytest.approx(expected)


# MISSING AND GARBLED INPUT

def fails(text, tmp_path, capsys):
    path = tmp_path / "channel.txt"
    path.write_text(text)
    status = channel_post.main(["channel_post.py", str(path)])
    return status != 0 and capsys.readouterr().out == ""


def test_missing_file_fails(tmp_path, capsys):
    assert channel_post.main(["channel_post.py", str(tmp_path / "absent.txt")]) != 0
    assert capsys.readouterr().out == ""


def test_empty_file_fails(tmp_path, capsys):
    assert fails("", tmp_path, capsys)


@pytest.mark.parametrize("period", [1, 3, 4, 10])
def test_missing_window_fails(period, tmp_path, capsys):
    text = "\n".join(line for line in known_text().splitlines()
                     if line.split()[:2] != ["window", str(period)])
    assert fails(text, tmp_path, capsys)


def test_repeated_level_fails(tmp_path, capsys):
    assert fails(replace_field(known_text(), 6, "level", 5), tmp_path, capsys)


def test_missing_supply_fails(tmp_path, capsys):
    text = "\n".join(line for line in known_text().splitlines() if not line.startswith("supply"))
    assert fails(text, tmp_path, capsys)


@pytest.mark.parametrize("old, new", [
    ("held_mv 150.0", "held_mv"),
    ("held_mv 150.0", "held_mv abc"),
    ("held_mv 150.0", "held_mv nan"),
    ("code 96", "code 96.4"),
    ("code 96", "code 300"),
    ("valid 1 code 96", "valid 0 code 96"),
    ("level 4", "lvl 4"),
    ("top_to_smp_ps 350", "top_to_rsti_ps 350"),
    ("rsti_to_hold_ps 184", "rsti_to_hold_ps"),
    ("rejoin_mv 195.4", "rejoin_mv"),
    ("sampled_mv 150.0 ", ""),
    ("sampled_mv 150.0", "sampled_mv inf"),
    ("vrefp 0.8 10.0", "vrefp 0.8"),
    ("window 2", "windw 2"),
])
def test_garbled_line_fails(old, new, tmp_path, capsys):
    text = known_text()
    assert old in text
    assert fails(text.replace(old, new, 1), tmp_path, capsys)


def test_truncated_line_fails(tmp_path, capsys):
    text = known_text()
    cut = text.index("smp_to_rsti_ps 156")
    assert fails(text[:cut], tmp_path, capsys)
