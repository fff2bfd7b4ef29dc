import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import pair_charges, pairs
from vettedlatch.hardening import upset

ROOT = Path(__file__).resolve().parents[1]


def case(nets=("c1", "m"), senses=(1, -1), stored=1, moment="hold"):
    return upset.Case(tuple(nets), tuple(senses), stored, moment)


def threshold(limits):
    """A runner that flips each case at and above its own fraction of the full charge, counting its calls."""
    calls = []

    def flips(each, fraction):
        calls.append((each.moment, fraction))
        return fraction >= limits[each.moment]

    return flips, calls


# least charge by bisection

def test_the_search_finds_the_threshold_within_its_step():
    flips, calls = threshold({"hold": 0.3})
    fraction, chosen, runs = pair_charges.least([case()], flips)
    assert 0.3 <= fraction <= 0.3 + 2 ** -pair_charges.STEPS
    assert chosen == case() and runs == len(calls) == pair_charges.STEPS + 1


def test_a_threshold_just_under_the_full_charge_is_found():
    flips, _ = threshold({"hold": 0.999})
    fraction, _, _ = pair_charges.least([case()], flips)
    assert fraction == 1.0


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_of_two_hits_is_taken_in_either_order(order):
    flips, _ = threshold({"hold": 0.6, "close-200": 0.2})
    cases = [case(), case(moment="close-200")][::order]
    fraction, chosen, _ = pair_charges.least(cases, flips)
    assert chosen.moment == "close-200" and 0.2 <= fraction <= 0.2 + 2 ** -pair_charges.STEPS


def test_a_later_hit_that_holds_at_the_least_so_far_is_not_searched():
    flips, calls = threshold({"hold": 0.2, "close-200": 0.6})
    fraction, chosen, runs = pair_charges.least([case(), case(moment="close-200")], flips)
    assert [call for call in calls if call[0] == "close-200"] == [("close-200", fraction)]
    assert chosen.moment == "hold" and runs == pair_charges.STEPS + 2


def test_a_hit_that_holds_at_the_full_charge_fails():
    flips, _ = threshold({"hold": 1.5})
    with pytest.raises(pair_charges.ChargeError, match="holds at the full charge"):
        pair_charges.least([case()], flips)


def test_no_hit_to_search_fails():
    flips, _ = threshold({})
    with pytest.raises(pair_charges.ChargeError, match="no flipping hit"):
        pair_charges.least([], flips)


def pair_record(**changes):
    record = {"cell": "ve_sehpl_x1", "corner": "tt", "charge_fc": 100.0, "job": {"times": {"hold": 3e-9, "close-200": 1e-9}},
              "flipping": {"c1 m": [{"nets": ["c1", "m"], "senses": [1, -1], "stored": 1, "moment": "hold"}]}}
    return record | changes


@pytest.mark.parametrize("record, message", [
    (None, "cannot read"),
    ("{", "cannot read"),
    ({key: value for key, value in pair_record().items() if key != "job"}, "has no job"),
    (pair_record(flipping={"c1 m": [{"nets": ["c1", "b1"], "senses": [1, -1], "stored": 1, "moment": "hold"}]}), "garbled"),
    (pair_record(flipping={"c1 m": [{"nets": ["c1", "m"], "senses": [1, -1], "stored": 1, "moment": "close-50"}]}), "garbled"),
    (pair_record(flipping={"c1 m": []}), "garbled"),
])
def test_a_missing_or_garbled_pair_record_fails(tmp_path, record, message):
    if record is not None:
        (tmp_path / "pairs.json").write_text(record if isinstance(record, str) else json.dumps(record))
    with pytest.raises(pair_charges.ChargeError, match=message):
        pair_charges.load(tmp_path)


def test_a_sound_pair_record_is_read(tmp_path):
    (tmp_path / "pairs.json").write_text(json.dumps(pair_record()))
    assert pair_charges.load(tmp_path)["flipping"]["c1 m"][0]["stored"] == 1


# the pair bench's plan and record

def outcome(nets, flipped, senses=None, stored=0, moment="hold"):
    senses = senses or tuple(1 for _ in nets)
    return upset.Outcome(upset.Case(tuple(nets), tuple(senses), stored, moment), flipped, False, False, False)


def test_the_record_keeps_every_flipping_hit_of_a_counted_pair():
    found = [outcome(("d1",), False), outcome(("d2",), False), outcome(("d1", "d2"), True),
             outcome(("d1", "d2"), True, stored=1), outcome(("b1",), True), outcome(("b1", "c1"), True)]
    record = pairs.flipping(found)
    assert list(record) == ["d1 d2"]
    assert [hit["stored"] for hit in record["d1 d2"]] == [0, 1]


def test_a_listed_pair_outside_the_netlist_is_refused():
    pairs.listed_nets([("b1", "c1"), ("d1", "f1")], ["b1", "c1", "d1", "f1"], "ve_sehpl_x1")
    with pytest.raises(pairs.seu.UpsetBenchError, match="name f1, which are no internal nets"):
        pairs.listed_nets([("b1", "c1"), ("d1", "f1")], ["b1", "c1", "d1"], "ve_sehpl_x1")


def test_the_pair_budget_holds_700_runs_and_refuses_701():
    assert upset.within_budget(700, pairs.BUDGET) == 700
    with pytest.raises(upset.UpsetError, match="701"):
        upset.within_budget(701, pairs.BUDGET)


def test_the_bench_fails_without_a_netlist(tmp_path):
    environment = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="25",
                       SIGNOFF_QHIT_FC="100", SIGNOFF_TAU_RISE_PS="5", SIGNOFF_TAU_FALL_PS="50",
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "none.spice"),
                       SIGNOFF_DIR=str(tmp_path / "run"))
    (tmp_path / "header.spice").write_text("* no models\n")
    result = subprocess.run([sys.executable, "-m", "benches.pairs", "ve_sehpl_x1"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1 and "pair bench failed: no file" in result.stderr and " = " not in result.stdout
