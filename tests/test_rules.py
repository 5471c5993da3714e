import re
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).parent.parent
CASES = tomllib.loads((Path(__file__).parent / "cases" / "rules.toml").read_text())
STEP = 0.01


def write(tmp_path, rects, name="case"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("top")
    for (layer, datatype), box in rects:
        cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer, datatype=datatype))
    path = tmp_path / f"{name}.gds"
    library.write_gds(path)
    return path


def tie(x0, y0):
    """A contacted substrate tie, 1 um square, with its lower-left corner at (x0, y0)."""
    box = [x0, y0, x0 + 1.0, y0 + 1.0]
    return [((1, 0), box), ((14, 0), box), ((8, 0), box),
            ((6, 0), [x0 + 0.42, y0 + 0.42, x0 + 0.58, y0 + 0.58])]


def base():
    return [((1, 0), CASES["tie"]["nplus"])] + tie(2.0, 0.0)


def check(path, *options):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(path), "top", *options],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def figure(output, rule):
    match = re.search(rf"^{re.escape(rule)} .*worst = ([0-9.]+) um", output, re.M)
    assert match, output
    return float(match.group(1))


@pytest.mark.parametrize("distance", CASES["tie"]["distances"])
def test_tie_distance(tmp_path, distance):
    nplus = CASES["tie"]["nplus"]
    rects = [((1, 0), nplus)] + tie(nplus[0] + distance, nplus[1])
    code, output = check(write(tmp_path, rects))
    assert figure(output, "LU.b") == pytest.approx(distance, abs=0.01)
    assert code == (0 if distance <= CASES["tie"]["limit"] else 1), output


@pytest.mark.parametrize("rule", CASES["wide"], ids=[rule["rule"] for rule in CASES["wide"]])
@pytest.mark.parametrize("offset", [-STEP, 0.0], ids=["inside", "outside"])
def test_wide_spacing(tmp_path, rule, offset):
    width, run, limit = rule["width"], rule["run"], rule["limit"]
    layer = tuple(rule["layer"])
    x0, y0 = 10.0, 10.0
    space = round(limit + offset, 3)
    wide = [x0, y0, x0 + width + 0.1, y0 + run + 1.0]
    neighbour = [wide[2] + space, y0, wide[2] + space + 0.3, y0 + run + 1.0]
    code, output = check(write(tmp_path, base() + [(layer, wide), (layer, neighbour)]))
    assert figure(output, rule["rule"]) == pytest.approx(space, abs=1e-3)
    assert code == (1 if offset < 0 else 0), output


def test_missing_file_fails(tmp_path):
    code, output = check(tmp_path / "missing.gds")
    assert code == 2 and "cannot check" in output


def test_missing_layer_fails(tmp_path):
    code, output = check(write(tmp_path, [((8, 0), [0, 0, 1, 1])]))
    assert code == 2 and "no Activ" in output


def test_missing_tie_fails(tmp_path):
    code, output = check(write(tmp_path, [((1, 0), [0, 0, 1, 1]), ((8, 0), [0, 0, 1, 1])]))
    assert code == 2 and "no contacted substrate tie" in output


@pytest.mark.parametrize("shape", CASES["shape"], ids=[shape["name"] for shape in CASES["shape"]])
def test_drawn_shape(tmp_path, shape):
    rects = [((layer, datatype), box) for layer, datatype, *box in shape["rects"]]
    code, output = check(write(tmp_path, base() + rects))
    if shape["worst"] == "none":
        assert re.search(rf"^{re.escape(shape['rule'])} .*: none within", output, re.M), output
    else:
        assert figure(output, shape["rule"]) == pytest.approx(shape["worst"], abs=1e-3)
    assert code == (1 if shape["broken"] else 0), output


def test_passive_block_without_nplus(tmp_path):
    code, output = check(write(tmp_path, tie(2.0, 0.0) + [((10, 0), [0, 0, 5, 5])]), "--passive")
    assert code == 0 and "LU.b substrate tie distance: no N+" in output, output


def test_passive_block_with_nplus_fails(tmp_path):
    code, output = check(write(tmp_path, base()), "--passive")
    assert code == 1 and "N+ outside a well BROKEN" in output, output


def test_unknown_option_fails(tmp_path):
    code, output = check(write(tmp_path, base()), "--nothing")
    assert code == 2, output
