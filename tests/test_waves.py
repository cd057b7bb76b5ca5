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


def test_printed_values():
    log = "Circuit: x\nr_conn = 2.474835733e+02\nnoise = 3\nc_path = 1.0471E-11\n"
    assert waves.printed(log, ["r_conn", "c_path"]) == {"r_conn": 247.4835733, "c_path": 1.0471e-11}


@pytest.mark.parametrize("log", ["r_conn = 1\n", "r_conn = 1\nc_path = 2\nr_conn = 1\n", "r_conn = x\nc_path = 1\n",
                                 "r_conn = nan\nc_path = 1\n"])
def test_printed_missing_repeated_or_garbled_fails(log):
    with pytest.raises(waves.WaveError):
        waves.printed(log, ["r_conn", "c_path"])
