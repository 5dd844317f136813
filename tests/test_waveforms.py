import numpy as np
import pytest

from heacal.waveforms import read_capacitances, read_printed, read_table, rising_edges

PRINTED_CAPACITANCES = """@c.xdut.xcdacp.xc8_0.c1[capacitance] = 9.245000e-15
@c.xdut.xcdacp.cw_x[capacitance] = 4.000000e-15
"""


def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    table = read_table(path)
    assert list(table["time"]) == [0, 1e-9]
    assert list(table["v(b)"]) == [2, 4]


@pytest.mark.parametrize("text", ["", "time v(a)\n", "time v(a)\n0 1 2\n", "time v(a)\n0 x\n", "time v(a)\n0 nan\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "none.txt")


def test_capacitances_by_device_name():
    values = read_capacitances(PRINTED_CAPACITANCES)
    assert values == {"c.xdut.xcdacp.xc8_0.c1": 9.245e-15, "c.xdut.xcdacp.cw_x": 4e-15}


@pytest.mark.parametrize("text", ["", "Error: no such device\n", PRINTED_CAPACITANCES + "@c.a[capacitance] = nan\n",
                                  PRINTED_CAPACITANCES * 2, "@c.a[capacitance] = 1e-15 extra\n"])
def test_garbled_capacitances_fail(text):
    with pytest.raises(ValueError):
        read_capacitances(text)


def test_printed_values():
    values = read_printed("a = 1.5\nnote x\nt_int_ns = 2e-1\na = -3\nx_min  =  3.1e-01 at=  2.3e-06\nb = 2 volts\n")
    assert values == {"a": [1.5, -3.0], "t_int_ns": [0.2], "x_min": [0.31]}


def test_rising_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 0.0, 2.0])
    assert list(rising_edges(time, signal, 0.5)) == pytest.approx([0.5, 3.25])


def write_raw(path, names, rows):
    header = ["Title: t", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    data = np.array(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def test_raw_reads_each_vector(tmp_path):
    from heacal.waveforms import read_raw
    path = tmp_path / "t.raw"
    write_raw(path, ["time", "v(a)"], [[0.0, 1.0], [1e-9, 2.0], [2e-9, -1.0]])
    raw = read_raw(path)
    assert list(raw["time"]) == [0.0, 1e-9, 2e-9]
    assert list(raw["v(a)"]) == [1.0, 2.0, -1.0]


def test_short_or_foreign_raw_fails(tmp_path):
    from heacal.waveforms import read_raw
    path = tmp_path / "t.raw"
    write_raw(path, ["time", "v(a)"], [[0.0, 1.0]])
    path.write_bytes(path.read_bytes().replace(b"No. Points: 1", b"No. Points: 2"))
    with pytest.raises(ValueError):
        read_raw(path)
    path.write_text("Title: t\nFlags: complex\n")
    with pytest.raises(ValueError):
        read_raw(path)
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "none.raw")
