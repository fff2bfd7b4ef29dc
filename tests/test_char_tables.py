import pytest

from vettedlatch.char.bench import settled
from vettedlatch.char.run import CharacterisationError, within_budget
from vettedlatch.char.tables import check_ahead, check_sweep, kinds_mean, lef_area, swept_setup
from vettedlatch.char.waves import Waves

VDD = 1.2
CASES = __import__("pathlib").Path(__file__).parent / "cases"


def rows(boundary, first=-20e-12, last=60e-12, step=5e-12, delay=100e-12):
    count = round((last - first) / step)
    found = []
    for k in range(count + 1):
        gap = first + k * step
        written = gap >= boundary
        found.append({"gap": gap, "written_1": written, "written_0": written,
                      "delay_1": delay if written else None, "delay_0": delay if written else None})
    return found


def test_swept_setup_is_the_least_gap_of_the_passing_tail():
    assert swept_setup(rows(12e-12), 1) == (pytest.approx(15e-12), pytest.approx(100e-12))
    assert swept_setup(list(reversed(rows(12e-12))), 1) == (pytest.approx(15e-12), pytest.approx(100e-12))


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("push, setup", [(1.099, 15e-12), (1.101, 20e-12)])
def test_swept_setup_leaves_out_a_write_pushed_out_past_the_bar(order, push, setup):
    found = rows(12e-12)
    found[7]["delay_1"] = push * 100e-12
    assert swept_setup(found[::order], 1)[0] == pytest.approx(setup)


def test_a_lone_pass_below_a_failure_is_not_the_setup():
    found = rows(30e-12)
    found[2]["written_1"], found[2]["delay_1"] = True, 100e-12
    assert swept_setup(found, 1)[0] == pytest.approx(30e-12)


def test_sweep_that_never_writes_or_always_writes_fails():
    with pytest.raises(CharacterisationError, match="does not write at its earliest arrival"):
        swept_setup(rows(1e-9), 0)
    with pytest.raises(CharacterisationError, match="brackets nothing"):
        swept_setup(rows(-1e-9), 0)


def test_sweep_with_no_flat_part_fails():
    found = rows(12e-12)
    for index, row in enumerate(found):
        if row["written_0"]:
            row["delay_0"] = 200e-12 - index * 5e-12
    with pytest.raises(CharacterisationError, match="no flat part"):
        swept_setup(found, 0)


@pytest.mark.parametrize("garbled", [None, "100e-12", float("nan")])
def test_sweep_with_a_garbled_delay_fails(garbled):
    found = rows(12e-12)
    found[9]["delay_0"] = garbled
    with pytest.raises(CharacterisationError, match="no finite delay"):
        swept_setup(found, 0)


def test_sweep_row_without_a_verdict_fails():
    found = rows(10e-12)
    del found[3]["written_0"]
    with pytest.raises(CharacterisationError, match="lacks"):
        swept_setup(found, 0)


def test_swept_and_bisected_setup_agree_within_one_step():
    check_sweep(50e-12, 55e-12)
    check_sweep(55e-12, 50e-12)
    with pytest.raises(CharacterisationError):
        check_sweep(50e-12, 55.1e-12)
    with pytest.raises(CharacterisationError):
        check_sweep(55.1e-12, 50e-12)


def test_run_budget_just_past_the_limit_fails():
    assert within_budget(500, "cell", "tt") == 500
    with pytest.raises(CharacterisationError, match="501"):
        within_budget(501, "cell", "tt")


def test_capacitance_is_the_mean_over_kinds_in_either_order():
    edges = [
        {"pins": ["D"], "edge": "rise", "written": None, "charges": {"D": 1e-15}},
        {"pins": ["D"], "edge": "rise", "written": None, "charges": {"D": 9e-15}},
        {"pins": ["D"], "edge": "rise", "written": 1, "charges": {"D": 5e-15}},
    ]
    assert kinds_mean(edges, "D") == pytest.approx(3e-15)
    assert kinds_mean([edges[1], edges[0], edges[2]], "D") == pytest.approx(7e-15)
    with pytest.raises(CharacterisationError):
        kinds_mean(edges, "CLK")


def test_settled_needs_every_node_within_ten_percent():
    time = [0.0, 1e-9]

    def waves(q, b):
        return Waves(time, {"q": [q, q], "xdut.b": [b, b]})

    assert settled(waves(0.91 * VDD, 0.09 * VDD), 5e-10, {"q": 1, "xdut.b": 0}, VDD)
    assert not settled(waves(0.89 * VDD, 0.09 * VDD), 5e-10, {"q": 1, "xdut.b": 0}, VDD)
    assert not settled(waves(0.91 * VDD, 0.11 * VDD), 5e-10, {"q": 1, "xdut.b": 0}, VDD)


def test_lef_without_a_size_fails(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO cell\n  CLASS CORE ;\nEND cell\n")
    with pytest.raises(CharacterisationError, match="SIZE"):
        lef_area(path)
    with pytest.raises(CharacterisationError):
        lef_area(tmp_path / "absent.lef")
    path.write_text("MACRO cell\n  SIZE 4.8 BY 3.78 ;\nEND cell\n")
    assert lef_area(path) == pytest.approx(18.144)


@pytest.mark.parametrize("ahead, transparent", [(100e-12, 102e-12), (102e-12, 100e-12), (500e-12, 510e-12), (510e-12, 500e-12)])
def test_delay_with_the_data_well_ahead_agrees_with_the_arc_within_the_bar(ahead, transparent):
    check_ahead(ahead, transparent, "case")


@pytest.mark.parametrize("ahead, transparent", [(100e-12, 102.1e-12), (102.1e-12, 100e-12), (500e-12, 510.3e-12), (510.3e-12, 500e-12)])
def test_delay_with_the_data_well_ahead_just_past_the_bar_fails(ahead, transparent):
    with pytest.raises(CharacterisationError, match="differ by more than"):
        check_ahead(ahead, transparent, "case")
