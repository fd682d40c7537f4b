"""Undo passes after routing and the shortest-period search"""

import pytest

from ibsplitvt.block import flow, period


def stage(item, library, kit):
    corners = {corner: {"input": f"{item['instance']}/A", "library_ns": value, "kit_ns": kit}
               for corner, value in zip(("tt", "ss"), library)}
    return dict(item, master="kit_cell", removed=False, corners=corners)


def test_slower_picks_either_corner_in_both_orders():
    item = {"instance": "u1", "cell": "c", "kind": "swap"}
    assert flow.slower(stage(item, (0.2, 0.1), 0.15)) == ["tt"]
    assert flow.slower(stage(item, (0.1, 0.2), 0.15)) == ["ss"]
    assert flow.slower(stage(item, (0.1, 0.1), 0.15)) == []
    assert flow.slower(stage(item, (0.15, 0.15), 0.15)) == []


def test_undo_loop_undoes_each_slower_swap_once_and_stops_after_two_passes():
    kept = [{"instance": name, "cell": "c", "kind": "swap"} for name in ("u1", "u2", "u3")]
    kept.append({"instance": "cover", "cell": "c", "kind": "coverage"})
    builds = []

    def build(items):
        builds.append([item["instance"] for item in items])
        return {"pass": len(builds)}

    # The swap on the worst path loses in the first pass, another in each later pass
    def check(result, items):
        losing = {1: "u1", 2: "u2", 3: "u3"}[result["pass"]]
        return [stage(item, (0.3, 0.3) if item["instance"] in (losing, "cover") else (0.1, 0.1),
                      0.2) for item in items]

    result, final, history = flow.undo_loop(kept, build, check)
    print("built with:", builds)
    assert builds == [["u1", "u2", "u3", "cover"], ["u2", "u3", "cover"], ["u3", "cover"]]
    assert [record["undone"] for record in history] == [["u1"], ["u2"], []]
    assert [item["instance"] for item in final] == ["u3", "cover"]
    assert result == {"pass": 3}


def test_undo_loop_stops_when_nothing_is_slower():
    kept = [{"instance": "u1", "cell": "c", "kind": "swap"}]
    builds = []

    def build(items):
        builds.append(len(items))
        return {}

    result, final, history = flow.undo_loop(
        kept, build, lambda result, items: [stage(item, (0.1, 0.1), 0.2) for item in items])
    assert builds == [1] and len(history) == 1 and final == kept


def closing_at(limit, calls):
    def slack_at(value):
        calls.append(value)
        return value - limit
    return slack_at


@pytest.mark.parametrize("limit", [4.337, 4.6, 4.9999, 5.21, 4.05])
def test_four_steps_end_within_the_resolution(limit):
    calls = []
    found, tried = period.shortest(closing_at(limit, calls), say=lambda line: None)
    print(f"closes at {limit} ns: found {found} ns after {calls}")
    assert limit <= found < limit + period.RESOLUTION_NS
    assert len(calls) == len(tried) == len(set(calls))
    bracket = [value for value in calls if abs(value - period.START_NS) % 0.4 > 1e-6
               and abs(abs(value - period.START_NS) % 0.4 - 0.4) > 1e-6]
    assert len(bracket) == period.STEPS


def test_range_in_which_nothing_closes_is_an_error():
    with pytest.raises(period.PeriodError, match="closes at no period"):
        period.shortest(lambda value: -0.1, say=lambda line: None)


def test_range_that_closes_everywhere_is_an_error():
    with pytest.raises(period.PeriodError, match="lowest period searched"):
        period.shortest(lambda value: 0.1, say=lambda line: None)


def test_period_is_written_into_the_one_clock():
    sdc = "create_clock -name clk -period 5.0 [get_ports clk]\nset_load 0.005 [all_outputs]\n"
    assert "-period 4.575 " in period.with_period(sdc, 4.575)
    with pytest.raises(period.PeriodError, match="exactly one create_clock"):
        period.with_period(sdc + sdc, 4.5)
    with pytest.raises(period.PeriodError, match="exactly one create_clock"):
        period.with_period("set_load 0.005 [all_outputs]\n", 4.5)


@pytest.mark.parametrize("covers, undone", [(True, []), (False, ["u1"])])
def test_last_swap_of_a_cell_stays_as_coverage_only_where_it_kept_the_margin(covers, undone):
    kept = [{"instance": "u1", "cell": "only", "kind": "swap", "covers": covers},
            {"instance": "u2", "cell": "other", "kind": "swap", "covers": True},
            {"instance": "u3", "cell": "other", "kind": "swap", "covers": True}]
    builds = []

    def build(items):
        builds.append([(item["instance"], item["kind"]) for item in items])
        return {}

    def check(result, items):
        return [stage(item, (0.3, 0.3) if item["instance"] in ("u1", "u2") else (0.1, 0.1), 0.2)
                for item in items]

    _, final, history = flow.undo_loop(kept, build, check, passes=1)
    print("built with:", builds)
    assert history[0]["undone"] == sorted(undone + ["u2"])
    assert [(item["instance"], item["kind"]) for item in final] == (
        [("u1", "coverage"), ("u3", "swap")] if covers else [("u3", "swap")])
    assert kept[0]["kind"] == "swap"


def test_spare_of_a_cell_replaces_its_last_undone_swap():
    kept = [{"instance": "u1", "cell": "only", "kind": "swap", "covers": False},
            {"instance": "u2", "cell": "other", "kind": "swap", "covers": False}]
    spares = [{"instance": "s1", "cell": "only", "kind": "coverage"},
              {"instance": "s2", "cell": "other", "kind": "coverage"}]
    builds = []

    def build(items):
        builds.append([(item["instance"], item["kind"]) for item in items])
        return {}

    def check(result, items):
        return [stage(item, (0.3, 0.3) if item["instance"] == "u1" else (0.1, 0.1), 0.2)
                for item in items]

    _, final, history = flow.undo_loop(kept, build, check, passes=2, spares=spares)
    print("built with:", builds)
    assert builds[1] == [("u2", "swap"), ("s1", "coverage")]
    assert history[0]["undone"] == ["u1"] and history[0]["added"] == ["s1"]
    assert len(builds) == 2
