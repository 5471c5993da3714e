import numpy as np
import pytest

from rapello.waves import read_wrdata

TIME = np.linspace(0.0, 1e-9, 11)


def test_pairs_are_split(wrdata):
    path = wrdata("tran.txt", TIME, 2 * TIME, TIME, -TIME)
    time, (first, second) = read_wrdata(path)
    assert np.allclose(time, TIME, rtol=0, atol=1e-20)
    assert np.allclose(first, 2 * TIME, rtol=0, atol=1e-20)
    assert np.allclose(second, -TIME, rtol=0, atol=1e-20)


@pytest.mark.parametrize("replace", [
    lambda line: line.replace("e-10", "e-1O", 1),
    lambda line: line.rsplit(maxsplit=1)[0],
    lambda line: line + " 1.0 1.0",
    lambda line: line.replace("4.00000000e-10", "3.00000000e-10"),
    lambda line: line.replace("4.00000000e-10", "4.10000000e-10", 1),
    lambda line: line.replace("4.00000000e-10", "nan", 2),
])
def test_damaged_file_raises(wrdata, garble, replace):
    with pytest.raises(ValueError):
        read_wrdata(garble(wrdata("tran.txt", TIME, TIME, TIME, TIME), 4, replace))


def test_odd_column_count_raises(wrdata):
    with pytest.raises(ValueError):
        read_wrdata(wrdata("single.txt", TIME, TIME, TIME))


def test_empty_and_missing_raise(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(ValueError):
        read_wrdata(empty)
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "missing.txt")
