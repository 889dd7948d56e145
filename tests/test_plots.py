import numpy as np

from whetleak import plots


def test_histogram_counts_by_hand():
    table = plots.histogram_table({"a": [-6.0, -0.5, 0.0, 0.99, 1.0, 4.99, 5.0],
                                   "b": np.array([2.5])})
    rows = {" ".join(line.split()[:-2]): line.split()[-2:] for line in table.splitlines()[1:]}
    assert rows["< -5"] == ["1", "0"]
    assert rows["-1 to 0"] == ["1", "0"]
    assert rows["0 to 1"] == ["2", "0"]  # a value on an edge goes to the bin above it
    assert rows["1 to 2"] == ["1", "0"]
    assert rows["2 to 3"] == ["0", "1"]
    assert rows[">= 5"] == ["1", "0"]
    assert rows["points"] == ["7", "1"]


def test_histogram_png_is_written(tmp_path):
    path = tmp_path / "errors.png"
    plots.histogram_png(path, {("access", 25.0): {"fit": np.array([-1.0, 0.5, 2.0])}}, "case")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
