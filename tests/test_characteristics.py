#-------------------------------------------------------------------------------
# test_characteristics.py  the datasheet table generator
#-------------------------------------------------------------------------------
import pytest

from coaxtune import characteristics as ch

F0 = {"name": "f0_n1", "min": 0.8, "max": 1.5, "unit": "MHz"}
THD = {"name": "thd", "max": -40.0, "unit": "dB"}
PM = {"name": "pm", "min": 50.0, "unit": "deg"}


def csv_file(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + text)
    return path


#---- worst ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[-46.1, -55.0], [-55.0, -46.1]])
def test_upper_limit_takes_the_greatest(values):
    assert ch.worst(values, THD) == -46.1


@pytest.mark.parametrize("values", [[56.0, 60.6], [60.6, 56.0]])
def test_lower_limit_takes_the_least(values):
    assert ch.worst(values, PM) == 56.0


@pytest.mark.parametrize("values", [[0.88, 1.33], [1.33, 0.88]])
def test_both_limits_take_the_nearer_either_end(values):
    assert ch.worst(values, F0) == 0.88


#---- the table ------------------------------------------------------------------------

def test_known_table(tmp_path):
    path = csv_file(tmp_path, "thd,tt,-55.0,dB,schematic\nthd,tt,-52.0,dB,schematic\nthd,ff_hot,-46.1,dB,schematic\n"
                    "thd_mc,ff_hot sample 4,-40.2,dB,schematic\n")
    values = ch.read_values(path)
    assert values["thd"]["tt"] == [-55.0, -52.0]
    assert values["thd_mc"]["ff_hot"] == [-40.2]
    lines = ch.table(values, [THD])
    assert lines[2] == "| thd | THD at f0, 2 µA peak | ≤ -40 | dB | -52 | not run | not run | not run | -46.1 | binding |"


def test_a_corner_without_figures_says_not_run(tmp_path):
    values = ch.read_values(csv_file(tmp_path, "pm,tt,60.6,deg,schematic\n"))
    assert "not run" in ch.table(values, [PM])[2]


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ch.TableError):
        ch.read_values(csv_file(tmp_path, "thd,tt,abc,dB,schematic\n"))


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(ch.TableError):
        ch.read_values(csv_file(tmp_path, "thd,nokit_corner,-50,dB,schematic\n"))


def test_empty_or_missing_file_fails(tmp_path):
    with pytest.raises(ch.TableError):
        ch.read_values(csv_file(tmp_path, ""))
    with pytest.raises(OSError):
        ch.read_values(tmp_path / "none.csv")


def test_markers_are_needed(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text("# sheet\nno markers\n")
    with pytest.raises(ch.TableError):
        ch.write(sheet, ["| a |"], "run")
    sheet.write_text(f"# sheet\n{ch.BEGIN}\nold\n{ch.END}\nafter\n")
    ch.write(sheet, ["| a |"], "run X")
    text = sheet.read_text()
    assert "old" not in text and "| a |" in text and text.endswith("after\n")
