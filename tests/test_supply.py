# =============================================================================
# test_supply.py  known-answer tests of the supply bench figures
# =============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import supply  # noqa: E402
from supply import SupplyError  # noqa: E402

PS = 1e-12
STEP = 0.01


def stepped_edges(slope_ps_per_mv, offsets_ps=(600.0, 640.0), count=8, straddle=False):
    """CLK_OUT edges every 4.48 ns, rising and falling in turn, VDD 10 mV up
    after the first half. Each direction has its own delay from its node."""
    edges, nodes, supply_edges, supply_nodes, groups = [], [], [], [], []
    for index in range(count):
        high = index >= count // 2
        vdd = 1.2 + (STEP if high else 0.0)
        delay = (offsets_ps[index % 2] + slope_ps_per_mv * (vdd - 1.2) * 1e3) * PS
        edge = 10e-9 + index * 4.48e-9
        edges.append(edge)
        nodes.append(edge - delay)
        supply_edges.append(vdd)
        supply_nodes.append(1.2 if straddle and index == count // 2 else vdd)
        groups.append(2 * 7 + index % 2)
    return edges, nodes, supply_edges, supply_nodes, groups


# ---- Direct-path slope ---------------------------------------------------------

def test_direct_slope_known_answer():
    assert supply.direct_slope_ps_per_mv(*stepped_edges(-1.6), STEP) == pytest.approx(-1.6)


def test_direct_slope_sign_and_size():
    assert supply.direct_slope_ps_per_mv(*stepped_edges(0.8), STEP) == pytest.approx(0.8)
    assert supply.direct_slope_ps_per_mv(*stepped_edges(-3.2), STEP) == pytest.approx(-3.2)


def test_direct_slope_keeps_each_direction_apart():
    # rising and falling delays 40 ps apart, in either order
    for offsets in ((600.0, 640.0), (640.0, 600.0)):
        assert supply.direct_slope_ps_per_mv(*stepped_edges(-1.6, offsets), STEP) == \
            pytest.approx(-1.6)


def test_direct_slope_leaves_out_an_edge_across_the_step():
    edges, nodes, supply_edges, supply_nodes, groups = stepped_edges(-1.6, straddle=True)
    # An edge fired before the step would otherwise read 10 mV of slope on
    # 16 ps, so spoil it to show that it is left out.
    nodes[4] -= 500 * PS
    assert supply.direct_slope_ps_per_mv(edges, nodes, supply_edges, supply_nodes, groups,
                                         STEP) == pytest.approx(-1.6)


def test_direct_slope_needs_both_sides_of_the_step():
    edges, nodes, supply_edges, supply_nodes, groups = stepped_edges(-1.6)
    with pytest.raises(SupplyError, match="both sides"):
        supply.direct_slope_ps_per_mv(edges[:5], nodes[:5], supply_edges[:5], supply_nodes[:5],
                                      groups[:5], STEP)
    # falling edges only above the step
    with pytest.raises(SupplyError, match="both sides"):
        supply.direct_slope_ps_per_mv(edges[:5] + edges[6::2], nodes[:5] + nodes[6::2],
                                      supply_edges[:5] + supply_edges[6::2],
                                      supply_nodes[:5] + supply_nodes[6::2],
                                      groups[:5] + groups[6::2], STEP)


def test_direct_slope_takes_groups_seen_on_one_side_only():
    edges, nodes, supply_edges, supply_nodes, groups = stepped_edges(-1.6)
    # a third select, 90 ps slower, seen below the step alone
    edges.append(edges[3] + 1e-9)
    nodes.append(edges[-1] - 690 * PS)
    supply_edges.append(1.2)
    supply_nodes.append(1.2)
    groups.append(2 * 9)
    assert supply.direct_slope_ps_per_mv(edges, nodes, supply_edges, supply_nodes, groups,
                                         STEP) == pytest.approx(-1.6)


def test_direct_slope_refuses_garbled_input():
    edges, nodes, supply_edges, supply_nodes, groups = stepped_edges(-1.6)
    with pytest.raises(SupplyError):
        supply.direct_slope_ps_per_mv(edges, nodes[:-1], supply_edges, supply_nodes, groups, STEP)
    spoiled = list(edges)
    spoiled[2] = math.nan
    with pytest.raises(SupplyError):
        supply.direct_slope_ps_per_mv(spoiled, nodes, supply_edges, supply_nodes, groups, STEP)
    with pytest.raises(SupplyError, match="before the ring node"):
        supply.direct_slope_ps_per_mv(nodes, edges, supply_edges, supply_nodes, groups, STEP)
    with pytest.raises(SupplyError):
        supply.direct_slope_ps_per_mv([], [], [], [], [], STEP)
    with pytest.raises(SupplyError):
        supply.direct_slope_ps_per_mv(edges, nodes, supply_edges, supply_nodes, groups, 0.0)


# ---- Direct-path timeline -------------------------------------------------------

def test_direct_plan_puts_the_step_between_edges():
    td = 70e-12
    parameters = supply.direct_plan(td, 0)
    half = supply.DIRECT_HI * td
    first = parameters["t_drstn"] + supply.FIRST_LAPS * 16 * td
    before = (parameters["t_step"] - first) / half
    assert before == pytest.approx(supply.SKIPPED_EDGES + supply.EDGES_BEFORE - 0.5)
    assert (parameters["t_stop"] - parameters["t_step"]) / half > supply.EDGES_AFTER
    assert parameters["hi_code"] == parameters["hi_start"] == 33
    assert parameters["t_req"] > parameters["t_stop"]
    assert parameters["started"] == 0 and parameters["mode"] == 1


# ---- Tap error -------------------------------------------------------------------

TD = 70e-12


def rotating_edges(even_ps=40.0, odd_ps=-60.0, count=21, step_after=18):
    """Edges of HI = 33 at t_d = 70 ps, select k on edge k, whose CLK_OUT
    comes even_ps or odd_ps off the ring's place, VDD stepped after edge
    step_after (each edge's node and edge on the same side)."""
    edges, supply_edges, selects = [], [], []
    for index in range(count):
        select = index % 16
        offset = even_ps if select % 2 == 0 else odd_ps
        edges.append(10e-9 + index * 33 * TD + offset * PS)
        supply_edges.append(1.2 + (STEP if index >= step_after else 0.0))
        selects.append(select)
    return edges, supply_edges, list(supply_edges), selects


def test_tap_spread_known_answer():
    # even selects 40 ps late and odd ones 60 ps early: 100 ps apart
    spread = supply.tap_spread_lsb(*rotating_edges(count=51, step_after=48), TD, STEP)
    assert spread == pytest.approx(100 / 70, rel=0.03)


def test_tap_spread_either_parity_and_one_select():
    assert supply.tap_spread_lsb(*rotating_edges(-60.0, 40.0, count=51, step_after=48), TD,
                                 STEP) == pytest.approx(100 / 70, rel=0.03)
    edges, supply_edges, supply_nodes, selects = rotating_edges(0.0, 0.0, count=51,
                                                               step_after=48)
    for index in range(5, 51, 16):
        edges[index] += 35 * PS
    assert supply.tap_spread_lsb(edges, supply_edges, supply_nodes, selects, TD, STEP) == \
        pytest.approx(0.5, rel=0.02)


def test_tap_spread_leaves_out_the_edges_above_the_step():
    edges, supply_edges, supply_nodes, selects = rotating_edges(0.0, 0.0)
    for index in range(18, 21):
        edges[index] += 16 * PS
    supply_nodes[18] = 1.2
    assert supply.tap_spread_lsb(edges, supply_edges, supply_nodes, selects, TD, STEP) == \
        pytest.approx(0.0, abs=1e-6)


def test_tap_spread_needs_every_select():
    edges, supply_edges, supply_nodes, selects = rotating_edges(count=20, step_after=15)
    with pytest.raises(SupplyError, match="select"):
        supply.tap_spread_lsb(edges, supply_edges, supply_nodes, selects, TD, STEP)


def test_tap_spread_refuses_a_lost_toggle():
    edges, supply_edges, supply_nodes, selects = rotating_edges(count=40, step_after=36)
    del edges[5]
    del supply_edges[5]
    del supply_nodes[5]
    del selects[5]
    with pytest.raises(SupplyError, match="lost"):
        supply.tap_spread_lsb(edges, supply_edges, supply_nodes, selects, TD, STEP)
    with pytest.raises(SupplyError):
        supply.tap_spread_lsb(edges[:-1], supply_edges, supply_nodes, selects, TD, STEP)
    edges[3] = math.nan
    with pytest.raises(SupplyError):
        supply.tap_spread_lsb(edges, supply_edges, supply_nodes, selects, TD, STEP)


# ---- Model figures ----------------------------------------------------------------

def lines_of(name):
    return (CASES / name).read_text().splitlines()


def test_ripple_figures_known_answer():
    found = supply.ripple_figures(lines_of("model_ripple_good.txt"))
    assert found == {"ripple_tie_ps": 72.1, "model_assertion_runs": 0.0}


def test_ripple_figures_without_count_fail():
    with pytest.raises(SupplyError, match="model_assertion_runs"):
        supply.ripple_figures(lines_of("model_ripple_no_count.txt"))


def test_ripple_figures_garbled_fail():
    with pytest.raises(SupplyError, match="ripple_tie_ps"):
        supply.ripple_figures(lines_of("model_ripple_garbled.txt"))
    with pytest.raises(SupplyError, match="twice"):
        supply.ripple_figures(lines_of("model_ripple_good.txt") + ["ripple_tie_ps = 80.0"])
    with pytest.raises(SupplyError):
        supply.ripple_figures([])


def test_ripple_figures_refuse_a_negative_tie():
    lines = [line.replace("72.1", "-72.1") for line in lines_of("model_ripple_good.txt")]
    with pytest.raises(SupplyError, match="not a TIE"):
        supply.ripple_figures(lines)
