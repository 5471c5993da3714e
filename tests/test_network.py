import pytest

from layout.network import KIT, Network, Strip, Vias, route, source_bus

SHEET, CUT = KIT["high"]

# m1's rows as draw_stage places them, from the left end of the rows and the stage's lower edge
MIDDLE = 12.9
DRAWN = dict(
    row=(0.0, 25.8),
    stripes=[(33.0, 35.5), (41.7, 44.2)],
    first_column=0.15,
    topvia=[(MIDDLE - 3.58, MIDDLE + 3.58)] * 2,
    topmetal=[(MIDDLE - 4.0, 0.0, MIDDLE + 4.0, 44.2)],
    port=(MIDDLE - 4.0, 0.0, MIDDLE + 4.0, 3.0),
)


@pytest.mark.parametrize("segments", [1, 3, 40])
def test_strip_counts_squares(segments):
    net = Network()
    net.line(2, 10.0, 1.0, "a", "b", segments)
    assert net.resistance("a", "b") == pytest.approx(10 * SHEET[1], rel=1e-9)


def test_strip_through_uneven_taps():
    net = Network()
    net.strip(6, 2.0, ["a", "m", "n", "b"], [0.0, 0.3, 5.0, 8.0])
    assert net.resistance("a", "b") == pytest.approx(4 * SHEET[5], rel=1e-9)


def test_plate_counts_squares():
    net = Network()
    net.plate(3, "p", [(0.0, 0.0, 10.0, 2.0)], step=0.7)
    left = [node for node in net.plates["p"].values() if node[1] == 0.0]
    right = [node for node in net.plates["p"].values() if node[1] == 10.0]
    assert net.resistance(left, right) == pytest.approx(5 * SHEET[2], rel=1e-9)


@pytest.mark.parametrize("cuts", [1, 5, 36])
def test_via_array_against_one_cut(cuts):
    lumped, spread = Network(), Network()
    lumped.vias(1, "a", "b", cuts)
    for _ in range(cuts):
        spread.vias(1, "a", "b")
    assert lumped.resistance("a", "b") == pytest.approx(CUT[1] / cuts, rel=1e-9)
    assert spread.resistance("a", "b") == pytest.approx(CUT[1] / cuts, rel=1e-9)


@pytest.mark.parametrize("ends", [("a", "b"), ("b", "a")])
def test_unequal_parallel_paths(ends):
    net = Network()
    net.line(3, 10.0, 1.0, "a", "b", 4)
    net.vias(4, "a", "b", 3)
    expected = 1 / (1 / (10 * SHEET[2]) + 3 / CUT[4])
    assert net.resistance(*ends) == pytest.approx(expected, rel=1e-9)


def test_shorted_group():
    net = Network()
    net.resistor("a1", "b", 2.0)
    net.resistor("a2", "b", 6.0)
    assert net.resistance(["a1", "a2"], "b") == pytest.approx(1.5, rel=1e-9)


def test_route_in_series():
    bus = route([Strip(4, 21.0, 3.0), Vias(4, 10), 0.5], 1e-3)
    assert bus.ohm == pytest.approx(7 * SHEET[3] + CUT[4] / 10 + 0.5, rel=1e-9)
    assert bus.load == pytest.approx(0.25) and bus.branch == "Via4"


def test_narrow_line_keeps_its_fixed_limit():
    bus = route([Strip(2, 10.0, 0.2)], 0.3e-3)
    assert bus.load == pytest.approx(0.5)


def test_disconnected_network_raises():
    net = Network()
    net.resistor("a", "b", 1.0)
    net.resistor("c", "d", 1.0)
    with pytest.raises(ValueError, match="cut off from the ground"):
        net.resistance("a", "c")
    with pytest.raises(ValueError, match="cut off from the ground"):
        net.resistance("a", "b")


@pytest.mark.parametrize("ohm", [0.0, -1.0, float("nan")])
def test_bad_resistor_raises(ohm):
    with pytest.raises(ValueError):
        Network().resistor("a", "b", ohm)


def test_source_bus_above_its_cuts():
    # every via level carries the whole current, and can do no better than an equal share in each cut
    cuts = CUT[1] / 260 + 3 * CUT[2] / 540 + CUT[5] / 36 + CUT[5] / 27 + CUT[4] / 102
    drawn = source_bus(**DRAWN)
    assert cuts < drawn.ohm < cuts + 0.2
    assert 0 < drawn.load < 1

    whole = [(0.0, low, 25.8, high) for low, high in DRAWN["stripes"]]
    longer = dict(DRAWN, topvia=[(0.42, 25.38)] * 2, topmetal=DRAWN["topmetal"] + whole)
    assert source_bus(**longer).ohm < drawn.ohm


def test_source_bus_off_its_metal_raises():
    with pytest.raises(ValueError, match="no metal of plate"):
        source_bus(**dict(DRAWN, topvia=[(0.42, 25.38)] * 2))
    with pytest.raises(ValueError, match="cut off from the ground"):
        source_bus(**dict(DRAWN, topmetal=[(MIDDLE - 4.0, 4.0, MIDDLE + 4.0, 44.2)]))
