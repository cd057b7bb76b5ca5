import pytest

from measure import params


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_values_over_several_files(tmp_path):
    first = write(tmp_path, "edges.params", "# tt\nf_lo 200e6\n\nrise0 1.5e-11\n")
    second = write(tmp_path, "connections.params", "r_conn  251.5\nc_path -1e-12\n")
    values = params.read([first, second])
    assert values == {"f_lo": 200e6, "rise0": 1.5e-11, "r_conn": 251.5, "c_path": -1e-12}


def test_write_then_read_keeps_every_digit(tmp_path):
    path = tmp_path / "front_end.params"
    written = {"v_ap_h3_cs8_re": 0.1234567890123456, "v_ap_h3_cs8_im": -3.3e-5, "gr_nominal": 16}
    params.write(path, written, "front end, tt")
    assert params.read([path]) == written
    assert path.read_text().startswith("# front end, tt\n")


@pytest.mark.parametrize("text", ["r_conn\n", "r_conn 1 2\n", "r_conn ohm\n", "r_conn nan\n", "r_conn inf\n",
                                  "R_conn 1\n", "2r 1\n", "r-conn 1\n"])
def test_garbled_lines_fail(tmp_path, text):
    with pytest.raises(params.ParamError):
        params.read([write(tmp_path, "bad.params", "f_lo 2e8\n" + text)])


def test_name_given_twice_fails_within_and_across_files(tmp_path):
    with pytest.raises(params.ParamError, match="again"):
        params.read([write(tmp_path, "one.params", "r_conn 1\nr_conn 1\n")])
    with pytest.raises(params.ParamError, match="again"):
        params.read([write(tmp_path, "a.params", "r_conn 1\n"), write(tmp_path, "b.params", "r_conn 2\n")])


def test_missing_file_fails(tmp_path):
    with pytest.raises(params.ParamError):
        params.read([write(tmp_path, "a.params", "r_conn 1\n"), tmp_path / "absent.params"])


def test_required_names_missing_or_unknown_fail(tmp_path):
    path = write(tmp_path, "a.params", "r_conn 1\nr_zero 2\n")
    assert params.read([path], ["r_conn", "r_zero"]) == {"r_conn": 1, "r_zero": 2}
    with pytest.raises(params.ParamError, match="no parameter c_path"):
        params.read([path], ["r_conn", "r_zero", "c_path"])
    with pytest.raises(params.ParamError, match="unknown parameter r_zero"):
        params.read([path], ["r_conn"])


def test_required_set():
    names = params.required_names()
    assert len(names) == len(set(names))
    assert len(names) == 3 + 6 * 6 * 4 * 2 + 3 * 2 * 4 * 16 * 2 + 2 * 4 * 32 * 2 + 21 + 4 + 80 + 10 + 16 + 16 * 15 // 2
    for name in ["v_ap_h3_cs8_re", "v_cn_h7_cs15_im", "v_bp_h1_gr31_re", "v_bn_h5_gr0_im", "y_ap_bn_h3_re", "y_cn_cn_h7_im",
                 "rise9", "fall0", "f_lo", "f_if", "gr_nominal", "cs_nominal", "r_conn", "c_path", "c_pin", "r_pair",
                 "r_conn_0_1p", "r_conn_9_4n", "r_zero_0", "r_zero_9", "c_wire_if_p0_vss", "c_wire_c_n_vss",
                 "c_wire_if_p0_if_n0", "c_wire_b_n_c_n", "c_wire_if_n4_a_p"]:
        assert name in names
    for name in ["v_ap_h3_gr8_re", "v_bp_h2_cs0_re", "v_ap_h1_cs16_re", "v_bp_h1_gr32_re", "rise10", "r_zero", "r_out_bn",
                 "y_ap_bn_h2_re", "y_bn_ap_h3", "r_conn_0_0p", "r_conn_5_0n", "r_conn_1_3p", "r_zero_10", "c_wire_if_n0_if_p0", "c_wire_vss_a_p"]:
        assert name not in names


def test_each_phase_closes_one_zero_slot_and_eight_connections():
    assert [params.zero_path(phase) for phase in range(10)] == [0, 3, 1, 4, 2, 0, 3, 1, 4, 2]
    for phase in range(10):
        assert sum(name.startswith(f"r_conn_{phase}_") for name in params.connection_names()) == 8


def test_write_refuses_bad_values(tmp_path):
    with pytest.raises(params.ParamError):
        params.write(tmp_path / "x.params", {"r_conn": float("nan")})
    with pytest.raises(params.ParamError):
        params.write(tmp_path / "x.params", {"r conn": 1.0})
