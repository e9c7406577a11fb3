import os

import pytest

from results_table import LINES, TableError, datasheet, extremes, read_loop, read_values, sample_range, table


def write_run(folder, rows, loop_text="fc_1ua_khz = 417.8\nfc_5ua_khz = 635.4\n"):
    with open(os.path.join(folder, "values.csv"), "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        for row, where, value in rows:
            handle.write(f"{row},{where},{value},,schematic\n")
    for corner in ("tt", "ss_cold", "ff_hot"):
        os.makedirs(os.path.join(folder, "loop", corner), exist_ok=True)
        with open(os.path.join(folder, "loop", corner, "post.log"), "w") as handle:
            handle.write(loop_text)


def every_row(value=1.0):
    rows = []
    for _, _, source, _, _, samples in LINES:
        if not source.startswith("loop:"):
            rows += [(source, corner, value) for corner in ("tt", "ss_cold", "ff_hot")]
        if samples:
            rows += [(samples, f"tt sample {n}", value) for n in range(1, 6)]
    return rows


def test_known_answer(tmp_path):
    rows = [row for row in every_row() if row[0] != "wake"]
    rows += [("wake", "tt", 4.2123), ("wake", "ss_cold", 4.9596), ("wake", "ff_hot", 3.5523)]
    write_run(tmp_path, rows)
    text = table(read_values(tmp_path / "values.csv"), str(tmp_path))
    assert "| 10 | 4.21 | 4.96 | 3.55 |  | wake |" in text
    assert "| 300 (plan) | 418 | 418 | 418 |" in text


@pytest.mark.parametrize("order", [(0.43, 1.15), (1.15, 0.43)])
def test_sample_range_in_both_orders(order):
    row = {"tt": 0.03, "tt sample 1": order[0], "tt sample 2": 0.8, "tt sample 3": order[1]}
    assert sample_range(row) == (0.43, 1.15)


def test_corner_value_is_not_a_sample():
    assert sample_range({"tt": 5.0, "ss_cold": 0.1}) is None


def test_garbled_value_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nwake,tt,4.2x,us,schematic\n")
    with pytest.raises(TableError):
        read_values(tmp_path / "values.csv")


def test_short_line_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nwake,tt\n")
    with pytest.raises(TableError):
        read_values(tmp_path / "values.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError):
        read_values(tmp_path / "values.csv")


def test_missing_row_fails(tmp_path):
    write_run(tmp_path, [row for row in every_row() if row[0] != "ripple"])
    with pytest.raises(TableError):
        table(read_values(tmp_path / "values.csv"), str(tmp_path))


def test_missing_crossover_fails(tmp_path):
    write_run(tmp_path, every_row(), loop_text="pm_deg = 63.5\n")
    with pytest.raises(TableError):
        table(read_values(tmp_path / "values.csv"), str(tmp_path))


@pytest.mark.parametrize("text", ["fc_1ua_khz = 41x\n", "fc_1ua_khz = nan\n"])
def test_garbled_loop_line_fails(tmp_path, text):
    write_run(tmp_path, every_row(), loop_text=text)
    with pytest.raises(TableError):
        read_loop(str(tmp_path), "tt")


@pytest.mark.parametrize("values", [{"tt": 4.21, "ss_cold": 4.96, "ff_hot": 3.55},
                                    {"tt": 4.21, "ss_cold": 3.55, "ff_hot": 4.96}])
def test_extremes_name_their_corner_in_both_orders(values):
    low, typical, high = extremes(values, 2)
    assert typical == "4.21"
    assert low == f"3.55 ({min(values, key=values.get)})"
    assert high == f"4.96 ({max(values, key=values.get)})"


def test_extremes_name_every_corner_of_a_tie():
    assert extremes({"tt": 2.502, "ss_cold": 2.505, "ff_hot": 2.502}, 3)[0] == "2.502 (tt, ff_hot)"


def test_extremes_of_a_typical_only_figure():
    assert extremes({"tt": 25.47, "ss_cold": None, "ff_hot": None}, 1) == ("", "25.5", "")


def test_datasheet_known_answer(tmp_path):
    rows = [row for row in every_row() if row[0] != "wake"]
    rows += [("wake", "tt", 4.2123), ("wake", "ss_cold", 4.9596), ("wake", "ff_hot", 3.5523)]
    write_run(tmp_path, rows)
    text = datasheet(read_values(tmp_path / "values.csv"), str(tmp_path))
    assert "| 3.55 (ff_hot) | 4.21 | 4.96 (ss_cold) |  |" in text
