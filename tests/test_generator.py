import pytest

from vettedlatch.layout import Gate, LayoutError, Node, RowCell, Rules, Strip
from vettedlatch.layout.template import SITE

RULES = Rules.load()


def test_width_off_the_site_grid_is_refused():
    with pytest.raises(LayoutError, match="whole number"):
        RowCell("ve_test", 3 * SITE + 0.005, RULES)
    with pytest.raises(LayoutError, match="whole number"):
        RowCell("ve_test", 0.50, RULES)


def test_width_on_the_site_grid_is_taken():
    assert RowCell("ve_test", 3 * SITE, RULES).width == pytest.approx(1.44)


def strip(width):
    cell = RowCell("ve_test", 4 * SITE, RULES)
    return Strip(cell, "n", 0.12, 0.48, [Node("A"), Gate("G", width), Node("B")])


def test_device_just_under_the_least_contacted_width_is_refused():
    least = RULES["Cnt_a"] + 2 * RULES["Cnt_c"]
    with pytest.raises(LayoutError, match="least contacted width"):
        strip(least - 0.005)


def test_device_under_the_least_activ_width_is_refused():
    with pytest.raises(LayoutError, match="least Activ width"):
        strip(RULES["Act_a"] - 0.005)


def between(width):
    cell = RowCell("ve_test", 4 * SITE, RULES)
    items = [Node("A"), Gate("G", 0.42), Node("B"), Gate("W", width), Node("C"), Gate("H", 0.42), Node("D")]
    return Strip(cell, "n", 0.12, 0.48, items)


def test_a_narrow_device_between_wider_ones_takes_their_contacts():
    drawn = between(RULES["Act_a"]).draw()
    assert drawn.contact_rows(2) == drawn.contact_rows(4) == [pytest.approx(0.48 + 0.21)]


def test_a_narrow_device_between_wider_ones_keeps_the_least_activ_width():
    with pytest.raises(LayoutError, match="least Activ width"):
        between(RULES["Act_a"] - 0.005)


def test_device_at_the_least_contacted_width_is_taken():
    least = RULES["Cnt_a"] + 2 * RULES["Cnt_c"]
    drawn = strip(least).draw()
    assert drawn.contact_rows(0) == [pytest.approx(0.48 + least / 2)]


def test_gate_spacing_follows_the_contact_rules():
    drawn = strip(0.42)
    pitch = RULES["Cnt_a"] + 2 * RULES["Cnt_f"] + RULES["Gat_a1"]
    assert drawn.x[2] - drawn.x[0] == pytest.approx(pitch)


def test_strip_must_start_and_end_on_a_node():
    cell = RowCell("ve_test", 4 * SITE, RULES)
    with pytest.raises(LayoutError):
        Strip(cell, "n", 0.12, 0.48, [Node("A"), Gate("G", 0.42)])
    with pytest.raises(LayoutError):
        Strip(cell, "x", 0.12, 0.48, [Node("A"), Gate("G", 0.42), Node("B")])


def test_too_many_contacts_are_refused():
    cell = RowCell("ve_test", 4 * SITE, RULES)
    with pytest.raises(LayoutError, match="at most"):
        Strip(cell, "n", 0.12, 0.48, [Node("A", contacts=2), Gate("G", 0.42), Node("B")]).draw()
