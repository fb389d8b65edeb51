# Datasheet comparison
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "doc"))
import compare_datasheets  # noqa: E402

HEAD = "## Results by corner\n\ntext\n\n| Row | Limit | tt | ss | ff | Conditions | Run | Source | Status |\n|---|---|---|---|---|---|---|---|---|\n"


def sheet(rows):
    body = "".join(f"| `{name}` | 1 at most | {tt} | {ss} | {ff} |  | b | schematic | met |\n"
                   for name, tt, ss, ff in rows)
    return HEAD + body + "\n## Next\n"


def test_figures_by_corner_and_moved_rows():
    print("each corner lands in its own column, and only a changed row is marked")
    before = compare_datasheets.corner_figures(sheet([("a", "1", "2", "3"), ("b", "4", "5", "6")]), "before")
    after = compare_datasheets.corner_figures(sheet([("a", "1", "2", "3"), ("b", "4", "7", "6"), ("c", "8", "", "")]),
                                              "after")
    assert before["b"] == ("4", "5", "6")
    lines = compare_datasheets.table(before, after)
    assert lines[2] == "| `a` | 1 | 1 | 2 | 2 | 3 | 3 |  |"
    assert lines[3] == "| `b` | 4 | 4 | 5 | 7 | 6 | 6 | yes |"
    assert lines[4] == "| `c` |  | 8 |  |  |  |  | new row |"


def test_row_of_a_second_configuration_is_its_own():
    print("the same row of a second configuration keeps its own figures")
    text = sheet([("a", "1", "2", "3")]).replace("| b | schematic | met |\n\n## Next",
        "| b | schematic | met |\n| `a` | 1 at most | 9 | 8 | 7 |  | b (other) | schematic | met |\n\n## Next")
    rows = compare_datasheets.corner_figures(text, "case")
    assert rows == {"a": ("1", "2", "3"), "a (other)": ("9", "8", "7")}


def test_row_gone_after():
    print("a row missing after is marked, not dropped")
    before = compare_datasheets.corner_figures(sheet([("a", "1", "2", "3"), ("b", "4", "5", "6")]), "before")
    after = compare_datasheets.corner_figures(sheet([("a", "1", "2", "3")]), "after")
    assert compare_datasheets.table(before, after)[3].endswith("| row split or removed |")


@pytest.mark.parametrize("text", [
    "no table here\n",
    HEAD + "\n",
    HEAD + "| `a` | 1 | 2 |\n",
    HEAD + "| `a` | 1 at most | 1 | 2 | 3 |  | b | s | met |\n| `a` | 1 at most | 1 | 2 | 3 |  | b | s | met |\n",
])
def test_garbled_datasheet_fails(text):
    print("a missing section, an empty table, a short row or a repeated row fails")
    with pytest.raises(compare_datasheets.CompareError):
        compare_datasheets.corner_figures(text, "case")


def test_missing_file_fails(tmp_path):
    print("a missing datasheet exits 1")
    good = tmp_path / "good.md"
    good.write_text(sheet([("a", "1", "2", "3")]))
    assert compare_datasheets.main([str(good), str(tmp_path / "none.md")]) == 1
    assert compare_datasheets.main([str(good), str(good)]) == 0
