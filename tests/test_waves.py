import pytest

from measure import waves


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_columns_by_name(tmp_path):
    path = write(tmp_path, " time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    table = waves.read(path, ["v(a)", "V(B)"])
    assert list(table["time"]) == [0, 1e-9]
    assert list(table["v(b)"]) == [2, 4]


@pytest.mark.parametrize("text", ["", "0 1 2\n1 2 3\n", "time v(a)\n", "time v(a)\n0 1\n1\n", "time v(a)\n0 x\n", "time v(a)\n0 nan\n"])
def test_garbled_tables_fail(tmp_path, text):
    with pytest.raises(waves.WaveError):
        waves.read(write(tmp_path, text))


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "absent.txt")
    with pytest.raises(waves.WaveError):
        waves.read(write(tmp_path, "time v(a)\n0 1\n"), ["v(c)"])
