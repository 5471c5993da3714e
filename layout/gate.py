"""Gate resistance of a multi-finger sg13_lv_nmos, estimated from its drawn gate contacts."""

import math
from numbers import Integral, Real

# rshg in ohm a square and rgo in ohm of the kit's rf form of sg13_lv_nmos (model
# sg13g2_lv_nmos_psp_rf in sg13g2_moslv_parm.lib), both zero in the plain form
GATE_SHEET_OHM = 3.0
GATE_OFFSET_OHM = 40.0

# share of a finger's end-to-end poly resistance, by the number of contacted ends
DISTRIBUTED_SHARE = {1: 1 / 3, 2: 1 / 12}


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, not {value!r}")


def _count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, Integral) or value < least:
        raise ValueError(f"{name} must be a whole number of at least {least}, not {value!r}")


def gate_resistance(fingers, width_um, length_um, contacts_per_finger, contacted_ends):
    """Gate resistance in ohm of `fingers` equal fingers in parallel.

    One finger is rshg W/L times the distributed-gate share of its contacted ends, plus rgo
    shared by its own contacts. The kit's model adds rgo once per instance, which would put
    40 ohm on any multi-finger device, so it is charged to every finger here instead.

    The silicide-to-poly term rint/(W L) is left out, because the plain form that every
    simulation uses carries it already (20 ohm on one 5 um finger). The term of the poly
    between the contact and the channel edge (xgw) is left out as well.
    """
    _count("fingers", fingers, 1)
    _positive("width_um", width_um)
    _positive("length_um", length_um)
    _count("contacted_ends", contacted_ends, 1)
    if contacted_ends not in DISTRIBUTED_SHARE:
        raise ValueError(f"contacted_ends must be 1 or 2, not {contacted_ends!r}")
    _count("contacts_per_finger", contacts_per_finger, contacted_ends)

    finger = (GATE_SHEET_OHM * width_um / length_um * DISTRIBUTED_SHARE[contacted_ends]
              + GATE_OFFSET_OHM / contacts_per_finger)
    return finger / fingers
