import pytest

from rapello import crossings


def write_log(tmp_path, text):
    folder = tmp_path / "others"
    (tmp_path / "others.log").write_text(text)
    return folder


def test_printed_line_and_its_shortened_tail(tmp_path):
    folder = write_log(tmp_path, "sp ss_low_cold: s21_db=10.85, s11_db=-17.26 and 11 more\n"
                                 "row s21, met: 10.85 dB (at least 9) at ss_low_cold\n")
    figures = crossings.printed([folder])
    assert figures == {("sp.s21_db", "ss_low_cold"): 10.85, ("sp.s11_db", "ss_low_cold"): -17.26}


def test_printed_line_of_another_corner_is_skipped(tmp_path):
    folder = write_log(tmp_path, "sp tt: s21_db=10.41\n")
    assert crossings.printed([folder]) == {}


def test_printed_line_that_cannot_be_read(tmp_path):
    folder = write_log(tmp_path, "sp ss_low_cold: s21_db=10.85 and some\n")
    with pytest.raises(ValueError):
        crossings.printed([folder])


def test_printed_needs_its_log(tmp_path):
    with pytest.raises(SystemExit):
        crossings.printed([tmp_path / "missing"])
