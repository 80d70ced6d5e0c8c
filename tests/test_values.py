import pytest

import values


def test_read_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npsrr_100k,ff_hot_wcs,26.4,dB,schematic\n"
                    "phase_margin_noload,ff_hot iload=0,59.4823,deg,schematic\n")
    assert values.read_values(path) == [("psrr_100k", "ff_hot_wcs", 26.4),
                                        ("phase_margin_noload", "ff_hot iload=0", 59.4823)]


def test_missing_values_raise(tmp_path):
    with pytest.raises(values.ValuesError, match="no "):
        values.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("psrr_100k,ff_hot_wcs,26.4,dB\n", "header"),
    ("row,where,value,unit,netlist\npsrr_100k,ff_hot_wcs,26.4 dB,dB,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\nphase_margin,ff_hot iload=0,n/a,deg,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\npsrr_100k\n", "not a row, a place and a value"),
    ("row,where,value,unit,netlist\nphase_margin,,59.4,deg,schematic\n", "not a row, a place and a value"),
    ("row,where,value,unit,netlist\nphase_margin,ff_hot iload=0,nan,deg,schematic\n", "not finite"),
])
def test_garbled_values_raise(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(values.ValuesError, match=message):
        values.read_values(path)
