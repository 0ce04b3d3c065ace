import pytest

from lundet import crossings

REPORT = """rise ff_wcs_hot: vov_v=0.03, rise_mv=21.5
row rise, met on the schematic: 21.5 mV (at least 12) at ff_wcs_hot
row tap_min, met on the schematic: 0.449 (at least 0.42) at ff_wcs_hot
row offset, missed on the schematic: -9.25 mV (at least -8, at most 8) at tt sample 1; 1 values from -9.25 to -9.25
row s11_10ghz, measured on the schematic: -1.3e+01 dB (no limit) at fast vdd=1.08
row startup, not measured: 1 of 1 runs gave no value: at slow, ngspice: Error: timestep too small
Not a sign-off.
"""


def test_rows_read_with_status_value_and_unit():
    rows = crossings.parse_rows(REPORT)
    assert rows["rise"] == ("met", 21.5, "mV", "at least 12")
    assert rows["tap_min"] == ("met", 0.449, "", "at least 0.42")
    assert rows["offset"][:2] == ("missed", -9.25)
    assert rows["s11_10ghz"][1] == -13.0
    assert rows["startup"] == ("not measured", None, "", "")


def test_unreadable_row_line_fails():
    with pytest.raises(crossings.CrossingError, match="unreadable"):
        crossings.parse_rows("row rise, met on the schematic: about twelve mV (at least 12) at tt\n")


def test_table_marks_misses_and_gaps():
    first, second = crossings.CROSSINGS[0][0], crossings.CROSSINGS[1][0]
    results = [
        ("rise", first, "cmd", {"rise": ("met", 21.5, "mV", "at least 12")}),
        ("rise", second, "cmd", {"rise": ("missed", 11.0, "mV", "at least 12")}),
    ]
    text, failures = crossings.table(results)
    line = next(line for line in text.splitlines() if line.startswith("| rise |"))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[1] == "at least 12"
    assert cells[2] == "21.5 mV"
    assert cells[3] == "**11 mV missed**"
    assert all(cell == "not measured" for cell in cells[4:])
    assert (("rise", second) in failures) and (("rise", first) not in failures)
    assert len(failures) == 1 + len(crossings.CROSSINGS) - 2
