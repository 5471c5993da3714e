import re
import subprocess
import sys
from pathlib import Path

import pytest

from rule_cases import CASES, base, shape, tie, wide, write

ROOT = Path(__file__).parent.parent
STEP = 0.01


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
    code, output = check(write(tmp_path / "case.gds", rects))
    assert figure(output, "LU.b") == pytest.approx(distance, abs=0.01)
    assert code == (0 if distance <= CASES["tie"]["limit"] else 1), output


@pytest.mark.parametrize("rule", CASES["wide"], ids=[rule["rule"] for rule in CASES["wide"]])
@pytest.mark.parametrize("offset", [-STEP, 0.0], ids=["inside", "outside"])
def test_wide_spacing(tmp_path, rule, offset):
    rects, space = wide(rule, offset)
    code, output = check(write(tmp_path / "case.gds", base() + rects))
    assert figure(output, rule["rule"]) == pytest.approx(space, abs=1e-3)
    assert code == (1 if offset < 0 else 0), output


def test_missing_file_fails(tmp_path):
    code, output = check(tmp_path / "missing.gds")
    assert code == 2 and "cannot check" in output


def test_missing_layer_fails(tmp_path):
    code, output = check(write(tmp_path / "case.gds", [((8, 0), [0, 0, 1, 1])]))
    assert code == 2 and "no Activ" in output


def test_missing_tie_fails(tmp_path):
    code, output = check(write(tmp_path / "case.gds", [((1, 0), [0, 0, 1, 1]), ((8, 0), [0, 0, 1, 1])]))
    assert code == 2 and "no contacted substrate tie" in output


@pytest.mark.parametrize("case", CASES["shape"], ids=[case["name"] for case in CASES["shape"]])
def test_drawn_shape(tmp_path, case):
    code, output = check(write(tmp_path / "case.gds", base() + shape(case)))
    if case["worst"] == "none":
        assert re.search(rf"^{re.escape(case['rule'])} .*: none within", output, re.M), output
    else:
        assert figure(output, case["rule"]) == pytest.approx(case["worst"], abs=1e-3)
    assert code == (1 if case["broken"] else 0), output


def test_passive_block_without_nplus(tmp_path):
    code, output = check(write(tmp_path / "case.gds", tie(2.0, 0.0) + [((10, 0), [0, 0, 5, 5])]), "--passive")
    assert code == 0 and "LU.b substrate tie distance: no N+" in output, output


def test_passive_block_with_nplus_fails(tmp_path):
    code, output = check(write(tmp_path / "case.gds", base()), "--passive")
    assert code == 1 and "N+ outside a well BROKEN" in output, output


def test_unknown_option_fails(tmp_path):
    code, output = check(write(tmp_path / "case.gds", base()), "--nothing")
    assert code == 2, output
