import math
import os
import re
from pathlib import Path

import pytest

from layout.gate import GATE_OFFSET_OHM, GATE_SHEET_OHM, gate_resistance
from rapello.model import M1_GATE_OHM, M2A_GATE_OHM, M2B_GATE_OHM, M2C_GATE_OHM

FINGER = (5.0, 0.13)


def test_one_finger_contacted_at_one_end():
    # 3 ohm a square over 5/0.13 squares, a third of it, and the 40 ohm offset
    assert gate_resistance(1, *FINGER, 1, 1) == pytest.approx(3 * 5 / 0.13 / 3 + 40, rel=1e-12)
    assert gate_resistance(1, *FINGER, 1, 1) == pytest.approx(78.4615, abs=1e-4)


def test_both_ends_quarter_the_poly_part():
    # the offset does not depend on the ends, so it is taken off before comparing
    offset = GATE_OFFSET_OHM / 2
    one_end = gate_resistance(1, *FINGER, 2, 1) - offset
    both_ends = gate_resistance(1, *FINGER, 2, 2) - offset
    assert both_ends == pytest.approx(one_end / 4, rel=1e-12)


def test_contacts_share_the_offset():
    assert gate_resistance(1, *FINGER, 2, 1) == pytest.approx(3 * 5 / 0.13 / 3 + 20, rel=1e-12)


@pytest.mark.parametrize("fingers", [2, 50, 100])
def test_fingers_in_parallel(fingers):
    assert gate_resistance(fingers, *FINGER, 1, 1) == pytest.approx(gate_resistance(1, *FINGER, 1, 1) / fingers,
                                                                    rel=1e-12)


@pytest.mark.parametrize("arguments", [
    (0, 5.0, 0.13, 1, 1),
    (2.5, 5.0, 0.13, 1, 1),
    (True, 5.0, 0.13, 1, 1),
    (1, 0.0, 0.13, 1, 1),
    (1, -5.0, 0.13, 1, 1),
    (1, math.nan, 0.13, 1, 1),
    (1, 5.0, 0.0, 1, 1),
    (1, 5.0, "0.13", 1, 1),
    (1, 5.0, 0.13, 0, 1),
    (1, 5.0, 0.13, 1, 2),
    (1, 5.0, 0.13, 2, 3),
    (1, 5.0, 0.13, 1, 0),
    (1, 5.0, 0.13, 1, 1.0),
])
def test_bad_argument_raises(arguments):
    with pytest.raises(ValueError):
        gate_resistance(*arguments)


def test_values_are_the_kits_rf_form():
    kit = os.environ.get("PDK_ROOT")
    if kit is None:
        pytest.fail("PDK_ROOT is not set")
    text = (Path(kit) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib").read_text()
    card = text.split(".model sg13g2_lv_nmos_psp_rf ")[1].split(".model ")[0]
    assert float(re.search(r"\brshg\s*=\s*'rfmode \* ([0-9.]+)'", card).group(1)) == GATE_SHEET_OHM
    assert float(re.search(r"\brgo\s*=\s*'rfmode \* ([0-9.]+)'", card).group(1)) == GATE_OFFSET_OHM


def test_model_holds_the_drawn_gates():
    # m1: two rows of 50 fingers, m2a 12 fingers, m2b and m2c 38 each, one contact a finger at one end
    assert M1_GATE_OHM == pytest.approx(gate_resistance(100, *FINGER, 1, 1), abs=1e-4)
    assert M2A_GATE_OHM == pytest.approx(gate_resistance(12, *FINGER, 1, 1), abs=1e-4)
    assert M2B_GATE_OHM == pytest.approx(gate_resistance(38, *FINGER, 1, 1), abs=1e-4)
    assert M2C_GATE_OHM == pytest.approx(gate_resistance(38, *FINGER, 1, 1), abs=1e-4)
