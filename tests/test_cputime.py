#-------------------------------------------------------------------------------
# test_cputime.py  the CPU-time table from run logs
#-------------------------------------------------------------------------------
import pytest

from coaxtune import cputime as c


def runs(root, logs):
    """logs: {'bench/run': {'name.log': text}}"""
    for where, files in logs.items():
        folder = root / "spec" / where
        folder.mkdir(parents=True)
        for name, text in files.items():
            (folder / name).write_text(text)
    return root


def line(seconds):
    return f"Total analysis time (seconds) = {seconds}\n"


def test_lines_of_one_run_add_up(tmp_path):
    root = runs(tmp_path, {"thd/tt": {"run.log": "x\n" + line(2.5) + "y\n" + line(40.25)}})
    assert c.collect(root) == {"thd": {"tt": [42.75]}}


def test_every_log_of_a_command_run_counts(tmp_path):
    root = runs(tmp_path, {"model/ff_hot": {"run.log": "model f0\n", "ota3_gm.log": line(3), "ac.log": line(7)}})
    assert c.collect(root) == {"model": {"ff_hot": [10.0]}}


def test_samples_count_under_their_corner(tmp_path):
    root = runs(tmp_path, {"thd/ff_hot": {"run.log": line(100)},
                           "thd/ff_hot_sample_1": {"run.log": line(90)},
                           "thd/ff_hot_sample_2": {"run.log": line(110)}})
    table = c.collect(root)
    assert sorted(table["thd"]["ff_hot"]) == [90, 100, 110]
    text = c.markdown(table)
    assert "| thd | 3 |" in text and "300 (3 runs)" in text


def test_table_orders_by_time_and_shares(tmp_path):
    root = runs(tmp_path, {"ac/tt": {"run.log": line(25)}, "thd/tt": {"run.log": line(75)}})
    text = c.markdown(c.collect(root)).splitlines()
    assert text[2].startswith("| thd |") and text[2].endswith("| 75 | 75% |")
    assert text[3].startswith("| ac |") and text[3].endswith("| 25 | 25% |")


def test_skipped_bench_is_left_out(tmp_path):
    root = runs(tmp_path, {"ac/tt": {"run.log": line(1)}, "flow/tt": {"run.log": "no ngspice\n"}})
    assert c.collect(root, skip=("flow",)) == {"ac": {"tt": [1.0]}}


@pytest.mark.parametrize("text", ["no timing here\n", "Total analysis time (seconds) = fast\n",
                                  "Total analysis time (seconds) = -3\n", "Total analysis time (seconds) = nan\n"])
def test_run_without_a_time_fails(tmp_path, text):
    root = runs(tmp_path, {"ac/tt": {"run.log": text}})
    with pytest.raises(c.CpuError):
        c.collect(root)


def test_unknown_corner_fails(tmp_path):
    root = runs(tmp_path, {"ac/nokit_corner": {"run.log": line(1)}})
    with pytest.raises(c.CpuError):
        c.collect(root)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(c.CpuError):
        c.collect(tmp_path / "absent")
