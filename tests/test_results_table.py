import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("results_table", ROOT / "doc" / "results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)


def readme(tmp_path, body="Intro\n\n"):
    path = tmp_path / "README.md"
    path.write_text(body + results_table.BEGIN + "\nstale table\n" + results_table.END + "\n\nTail\n")
    return path


def test_rows_and_sources(tmp_path):
    path = readme(tmp_path)
    results_table.main([str(CASES / "results_table.md"), "--run", "signoff run signoff/zardi.toml",
                        "--readme", str(path)])
    text = path.read_text()
    assert text.startswith("Intro") and text.rstrip().endswith("Tail")
    assert "stale table" not in text
    rows = [line for line in text.splitlines() if line.startswith("| ") and "---" not in line][1:]
    assert len(rows) == 4
    droop, function, model, reset = rows
    assert "| 1.25 | % | ss_cold | schematic | met |" in droop
    assert "\\|code + 0.5" in function and "| 0.82 | LSB | tt | schematic | met |" in function
    assert "| - | not measured |" in model
    assert "| logic | met |" in reset
    assert "`signoff run signoff/zardi.toml`" in text


def test_pipe_inside_a_row_stays_one_cell():
    cells = results_table.split_row("| a \\| b | c |")
    assert cells == ["a \\| b", "c"]


def test_missing_markers_fail(tmp_path):
    path = tmp_path / "README.md"
    path.write_text("no markers here\n")
    with pytest.raises(SystemExit):
        results_table.main([str(CASES / "results_table.md"), "--run", "x", "--readme", str(path)])


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        results_table.main([str(tmp_path / "absent.md"), "--run", "x", "--readme", str(readme(tmp_path))])


def test_garbled_table_fails(tmp_path):
    bad = tmp_path / "table.md"
    lines = (CASES / "results_table.md").read_text().splitlines()
    bad.write_text("\n".join(lines[:3] + ["| a row | with | too few cells |"]) + "\n")
    with pytest.raises(ValueError):
        results_table.main([str(bad), "--run", "x", "--readme", str(readme(tmp_path))])


def test_wrong_header_fails(tmp_path):
    bad = tmp_path / "table.md"
    bad.write_text("| Name | Value |\n|---|---|\n| a | 1 |\n")
    with pytest.raises(ValueError):
        results_table.main([str(bad), "--run", "x", "--readme", str(readme(tmp_path))])


# ROWS ON THE EXTRACTED CORE

def project(tmp_path, layout=True):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "body.inc").write_text("xafe a b c zardi_afe\n")
    (tmp_path / "benches" / "onchannel.sp").write_text('title\n.include "$ROOT/benches/body.inc"\n.end\n')
    (tmp_path / "benches" / "oncomp.sp").write_text("title\n* not zardi_core\nxcomp a b zardi_comp\n.end\n")
    (tmp_path / "signoff" / "top.limits.toml").write_text(
        '[[spec]]\nname = "function"\nfigure = "channel.err"\nmax = 1\nabout = "Channel row (transistors)"\n')
    cell = '[[cell]]\nname = "zardi_core"\n' + ('layout = "build/core.gds"\n' if layout else "")
    (tmp_path / "signoff" / "top.toml").write_text(
        'include = "signoff/top.limits.toml"\n' + cell +
        '[[bench]]\nname = "channel"\ndeck = "benches/onchannel.sp"\n'
        '[[bench]]\nname = "comp"\ndeck = "benches/oncomp.sp"\n'
        '[[spec]]\nname = "offset"\nfigure = "comp.offset"\nmax = 1\nabout = "Comparator row (transistors)"\n'
        '[[bench]]\nname = "sweep"\ncommand = "run"\ncell = ["zardi_bias", "zardi_core"]\n'
        '[[spec]]\nname = "power"\nfigure = "sweep.power"\nmax = 1\nabout = "Sweep row (transistors)"\n'
        '[[bench]]\nname = "dnl"\ncommand = "run"\ncell = "zardi_dac"\n'
        '[[spec]]\nname = "dnl"\nfigure = "dnl.dnl"\nmax = 1\nabout = "DNL row (transistors)"\n')
    return tmp_path / "signoff" / "top.toml"


@pytest.mark.parametrize("layout", [True, False])
def test_rows_through_the_core_are_extracted(tmp_path, layout):
    rows = results_table.extracted_rows(project(tmp_path, layout))
    assert rows == ({"Channel row (transistors)", "Sweep row (transistors)"} if layout else set())


@pytest.mark.parametrize("order", [1, -1])
def test_source_of_each_row(order):
    extracted = {"Channel row (transistors)"}
    rows = [{"Row": "Channel row (transistors)", "Status": "met on the schematic"},
            {"Row": "Comparator row (transistors)", "Status": "met on the schematic"}][::order]
    sources = {row["Row"]: results_table.source(row, extracted) for row in rows}
    assert sources == {"Channel row (transistors)": "extracted core",
                       "Comparator row (transistors)": "schematic"}


def test_missing_deck_fails(tmp_path):
    config = project(tmp_path)
    (tmp_path / "benches" / "oncomp.sp").unlink()
    with pytest.raises(ValueError):
        results_table.extracted_rows(config)


def test_garbled_config_fails(tmp_path):
    config = project(tmp_path)
    config.write_text("[[bench]\nname = ")
    with pytest.raises(ValueError):
        results_table.extracted_rows(config)
    path = readme(tmp_path)
    with pytest.raises(SystemExit):
        results_table.main([str(CASES / "results_table.md"), "--run", "run", "--readme", str(path),
                            "--config", str(config)])
