from pathlib import Path

import pytest

from fercal.flow_reports import leakage_nw, route_violations, worst_slacks

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_route_violations_count_drc_and_antenna_after_repair():
    # 3 DRC errors and 2 antenna nets left after repair; the 9 before repair don't count
    assert route_violations(read("flow_route_metrics.json")) == 5


@pytest.mark.parametrize("name", ["flow_route_metrics_no_drc.json", "flow_route_metrics_cut.json"])
def test_route_metrics_without_a_count_fail(name):
    with pytest.raises(ValueError):
        route_violations(read(name))


def test_route_metrics_with_a_text_count_fail():
    with pytest.raises(ValueError):
        route_violations('{"detailedroute__route__drc_errors": "0", '
                         '"detailedroute__antenna__violating__nets": 0}')


def test_worst_slacks_keep_sign_and_side():
    setup, hold = worst_slacks(read("flow_sta_slow.log"))
    assert setup == pytest.approx(21.0869, abs=1e-6)
    assert hold == pytest.approx(-0.0312, abs=1e-6)


def test_worst_slacks_in_either_order():
    assert worst_slacks("worst slack min 1.5\nworst slack max 2.5\n") == (2.5, 1.5)
    assert worst_slacks("worst slack max 1.5\nworst slack min 2.5\n") == (1.5, 2.5)


@pytest.mark.parametrize("text", [
    read("flow_sta_unconstrained.log"),
    read("flow_sta_no_hold.log"),
    "worst slack max 1.0\nworst slack min 0.5\nworst slack min 0.2\n",
    "worst slack max 1e30\nworst slack min 0.5\n",
    "worst slack max 1.0.0\nworst slack min 0.5\n",
    "",
])
def test_unreadable_slacks_fail(text):
    with pytest.raises(ValueError):
        worst_slacks(text)


def test_leakage_is_the_total_row_in_nw():
    assert leakage_nw(read("flow_power.log")) == pytest.approx(2.156219, rel=1e-6)


@pytest.mark.parametrize("name", ["flow_power_garbled.log", "flow_power_no_table.log"])
def test_unreadable_power_fails(name):
    with pytest.raises(ValueError):
        leakage_nw(read(name))
