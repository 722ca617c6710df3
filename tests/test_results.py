import pathlib
import shutil

import pytest

from spottrim import results

CASES = pathlib.Path(__file__).parent / "cases"


def whole_run(tmp_path, amplifier="results_table.md"):
    """A run folder that holds a table for each of the three configurations."""
    tables = {"spottrim_ina": amplifier, "ina_opamp_in": "results_table_opamp_in.md",
              "ina_trim_dac": "results_table_dac.md"}
    for name, case in tables.items():
        folder = tmp_path / name / "spec"
        folder.mkdir(parents=True)
        shutil.copy(CASES / case, folder / "table.md")
    return tmp_path


def test_rows_get_the_view_of_their_bench(tmp_path):
    result = results.tables(whole_run(tmp_path), results.ROOT / "signoff")
    views = [row["View"] for row in result["spottrim_ina"]]
    assert views == [results.AMPLIFIER_VIEW, results.VIEWS["model"], results.VIEWS["rtl"]]
    assert result["spottrim_ina"][0]["Worst"] == "103.74"
    assert result["spottrim_ina"][0]["Least"] == "-62.223"
    assert result["ina_trim_dac"][0]["View"] == results.CELL_VIEW


def test_row_of_no_configuration_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="in no configuration"):
        results.tables(whole_run(tmp_path, "results_table_unknown_row.md"),
                       results.ROOT / "signoff")


def test_garbled_row_fails():
    with pytest.raises(results.ResultsError, match="garbled"):
        results.read_table(CASES / "results_table_garbled.md")


def test_missing_table_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="no table"):
        results.read_table(tmp_path / "table.md")


def test_readme_keeps_the_text_around_the_markers():
    rows = results.read_table(CASES / "results_table.md")
    for row in rows:
        row["View"] = "extracted"
    text = f"before\n{results.README_BEGIN}\nold\n{results.README_END}\nafter\n"
    new = results.readme_text(text, {name: rows for name in results.CONFIGS})
    assert new.startswith("before\n") and new.endswith("\nafter\n")
    assert "old" not in new
    assert new.count("| tt sample 2 |") == 3


def test_readme_without_markers_fails():
    with pytest.raises(results.ResultsError, match="markers"):
        results.readme_text("no markers here", {})


def test_datasheet_table_puts_a_dash_in_an_empty_cell():
    rows = results.read_table(CASES / "results_table.md")
    for row in rows:
        row["View"] = "RTL in Icarus"
    text = results.restructured(rows)
    assert text.count("   * - ") == 4
    assert "     - -\n" in text
