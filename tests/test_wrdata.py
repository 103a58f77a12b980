import pytest

from embergap.measure import MeasureError
from embergap.wrdata import read_wrdata

# as ngspice-45 writes it, trailing blanks included
TRAN = """\
 time            vref            ready          \x20
 0.00000000e+00  0.00000000e+00  0.00000000e+00 \x20
 3.00000000e-10  1.25000000e-01  0.00000000e+00 \x20
 6.00000000e-10  2.50000000e-01  1.20000000e+00 \x20
"""


def read(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    return read_wrdata(path)


def test_columns_by_name(tmp_path):
    table = read(tmp_path, TRAN)
    assert table.column("vref") == [0.0, 0.125, 0.25]
    assert table.column("ready") == [0.0, 0.0, 1.2]
    assert table.column("time") == [0.0, 3e-10, 6e-10]


def test_alternative_names(tmp_path):
    table = read(tmp_path, " temp-sweep      v(vref)\n-4.0e+01  5.0e-01\n 8.5e+01  5.1e-01\n")
    assert table.column("temp", "temp-sweep") == [-40.0, 85.0]
    assert table.column("vref") == [0.5, 0.51]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" time vref\n", "no data"),
    (" 0.0 0.5\n 1.0 0.5\n", "column names"),
    (" time vref\n 0.0 0.5\n 1.0\n", "line 3"),
    (" time vref\n 0.0 0.5\n 1.0 0.5.1\n", "not a number"),
    (" time vref\n 0.0 0.5\n 1.0 1_0\n", "not a number"),
    (" time vref\n 0.0 nan\n", "not finite"),
    (" time vref\n 0.0 -inf\n", "not finite"),
    (" time vref vref\n 0.0 0.5 0.5\n", "twice"),
])
def test_garbled(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read(tmp_path, text)


def test_missing_column(tmp_path):
    with pytest.raises(MeasureError, match="no column pd"):
        read(tmp_path, TRAN).column("pd")


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.dat")


def test_binary_file(tmp_path):
    path = tmp_path / "run.dat"
    path.write_bytes(b"\x00\xff\xfe time\n")
    with pytest.raises(MeasureError):
        read_wrdata(path)
