import pytest

from erdrive_measure.results_table import markdown, read_benches, read_limits, read_values, rst

HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    path.write_text(HEADER + text)
    return path


def test_known_table(tmp_path):
    values = write(tmp_path / "values.csv",
                   "gain,tt,17.5,dB,layout\ngain,ss_hot,14.25,dB,layout\n"
                   "cal_error,\"tt, 3sigma of 30 samples\",-0.042,dB,schematic\n"
                   "cal_error,\"tt, 3sigma of 30 samples\",0.093,dB,schematic\n")
    table = read_values(values)
    assert table["gain"]["ss_hot"] == ((14.25,), "dB", "layout")
    assert table["cal_error"]["tt"] == ((-0.042, 0.093), "dB", "schematic")
    text = markdown(table, ["gain", "cal_error"])
    assert "| gain | dB | 17.5 E |  | 14.25 E |  |" in text
    assert "| cal_error | dB | -0.042, 0.093 S |  |  |  |" in text


def test_corners_keep_their_columns_in_either_order(tmp_path):
    first = write(tmp_path / "a.csv", "gain,tt,1,dB,schematic\ngain,ff_cold,2,dB,schematic\n")
    second = write(tmp_path / "b.csv", "gain,ff_cold,2,dB,schematic\ngain,tt,1,dB,schematic\n")
    assert markdown(read_values(first)) == markdown(read_values(second))
    assert "| gain | dB | 1 S |  |  | 2 S |" in markdown(read_values(first))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        read_values(tmp_path / "none.csv")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError):
        read_values(write(tmp_path / "v.csv", "gain,tt,high,dB,schematic\n"))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "v.csv"
    path.write_text("row,where,value\ngain,tt,1\n")
    with pytest.raises(ValueError):
        read_values(path)


def test_unknown_view_fails(tmp_path):
    with pytest.raises(ValueError):
        read_values(write(tmp_path / "v.csv", "gain,tt,1,dB,drawn\n"))


def test_asking_for_an_absent_row_fails(tmp_path):
    table = read_values(write(tmp_path / "v.csv", "gain,tt,1,dB,schematic\n"))
    with pytest.raises(ValueError):
        markdown(table, ["power"])


def test_limit_column(tmp_path):
    table = read_values(write(tmp_path / "v.csv", "gain,tt,17.5,dB,layout\nstep,tt,6.02,dB,layout\n"))
    config = tmp_path / "c.toml"
    config.write_text('[[spec]]\nname = "gain"\nfigure = "g.db"\nmin = 10\n'
                      '[[spec]]\nname = "step"\nfigure = "s.db"\nmin = 5.99\nmax = 6.05\n')
    text = markdown(table, ["gain", "step"], read_limits([config]))
    assert "| gain | dB | 17.5 E |  |  |  | at least 10 |" in text
    assert "| step | dB | 6.02 E |  |  |  | at least 5.99, at most 6.05 |" in text


def test_garbled_limits_fail(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text("[[spec]\nname = ")
    with pytest.raises(ValueError):
        read_limits([config])
    with pytest.raises(ValueError):
        read_limits([tmp_path / "absent.toml"])


def test_configured_extraction_reads_as_extracted(tmp_path):
    table = read_values(write(tmp_path / "v.csv", "psat,tt,13.58,dBm,configured\n"))
    assert "| psat | dBm | 13.58 E |" in markdown(table)


def test_rst_table_marks_model_figures(tmp_path):
    values = write(tmp_path / "values.csv",
                   "gain,tt,17.5,dB,layout\npae,tt,26.7,%,schematic\npae,ss_hot,18.9,%,schematic\n")
    text = rst(read_values(values), ["gain", "pae"], {"gain": "at least 10"}, {"pae": "M"})
    assert "   * - gain\n     - dB\n     - 17.5 E\n     -\n     -\n     -\n     - at least 10\n" in text
    assert "   * - pae\n     - %\n     - 26.7 M\n     -\n     - 18.9 M\n     -\n     -\n" in text


def test_rst_table_refuses_an_absent_row(tmp_path):
    table = read_values(write(tmp_path / "v.csv", "gain,tt,1,dB,schematic\n"))
    with pytest.raises(ValueError):
        rst(table, ["power"])


def test_benches_of_rows(tmp_path):
    path = tmp_path / "c.toml"
    path.write_text('[[spec]]\nname = "a"\nfigure = "model.x"\nmax = 1\n'
                    '[[spec]]\nname = "b"\nfigure = "gain.y"\nmin = 0\n')
    assert read_benches([path]) == {"a": "model", "b": "gain"}
    with pytest.raises(ValueError):
        read_benches([tmp_path / "absent.toml"])


def test_markdown_marks_given_rows(tmp_path):
    values = write(tmp_path / "values.csv", "gain,tt,17.5,dB,layout\npae,tt,26.7,%,schematic\n")
    text = markdown(read_values(values), ["gain", "pae"], marks={"pae": "M"})
    assert "| gain | dB | 17.5 E |" in text
    assert "| pae | % | 26.7 M |" in text
