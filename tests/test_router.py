# ----------------------------------------------------------------------------
# test_router.py
# Grid router on small hand-made problems
# ----------------------------------------------------------------------------

import pytest

from generator import router
from generator.router import POLY, METAL1, METAL2, RoutingError
from router_cases import CROSSING, NOWHERE, pad, problem

# The same pads, with B moved beside A so that nothing crosses
PARALLEL = [
    pad("A", METAL1, 250, 630), pad("A", METAL1, 2750, 630),
    pad("B", METAL1, 250, 1470), pad("B", METAL1, 2750, 1470),
]


def quiet(text):
    pass


def layers_of(routing, net):
    return {end[0] for first, second, kind in routing.edges[net] for end in (first, second)}


# ----------------------------------------------------------------------------
# Routed cases
# ----------------------------------------------------------------------------

def test_crossing_takes_poly_not_metal2():
    routing = router.route(problem(CROSSING), report=quiet)

    assert routing.metal2 == []
    assert routing.passes[0].name == "feasibility"
    assert routing.passes[0].status in ("OPTIMAL", "FEASIBLE")
    assert POLY in layers_of(routing, "A") | layers_of(routing, "B")


def test_crossing_without_poly_needs_metal2():
    routing = router.route(problem(CROSSING, poly=NOWHERE), report=quiet)

    assert routing.passes[0].status == "INFEASIBLE"
    assert len(routing.metal2) == 1
    assert METAL2 in layers_of(routing, routing.metal2[0])


def test_parallel_nets_need_no_metal2():
    routing = router.route(problem(PARALLEL, poly=NOWHERE), report=quiet)

    assert routing.passes[0].status in ("OPTIMAL", "FEASIBLE")
    assert routing.metal2 == []
    assert layers_of(routing, "A") == layers_of(routing, "B") == {METAL1}


def test_each_pass_is_reported():
    lines = []

    router.route(problem(CROSSING, poly=NOWHERE), report=lines.append)

    assert lines[0] == "case: routing pass feasibility: INFEASIBLE"
    assert any(line.startswith("case: routing pass length: ") and "bound" in line for line in lines)
    assert lines[-1] in ("case: Metal2 on A", "case: Metal2 on B")


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_proven_infeasible_names_the_nets():
    with pytest.raises(RoutingError, match="no routing even with Metal2; conflict among nets A, B"):
        router.route(problem(CROSSING, poly=NOWHERE, metal2=NOWHERE), report=quiet)


def test_undecided_at_a_tiny_limit_fails():
    with pytest.raises(RoutingError, match="routing pass feasibility undecided"):
        router.route(problem(CROSSING, feasible_limit=1e-6, maze_rounds=0), report=quiet)


def test_maze_routing_decides_a_tiny_limit():
    lines = []

    routing = router.route(problem(CROSSING, feasible_limit=1e-6), report=lines.append)

    assert lines[0].startswith("case: routing pass feasibility from a maze routing of ")
    assert routing.passes[0].status in ("OPTIMAL", "FEASIBLE")


def test_net_without_terminal_fails():
    with pytest.raises(RoutingError, match="net C has no terminal"):
        router.route(problem(CROSSING, nets=("A", "B", "C")), report=quiet)


def test_pin_without_grid_point_fails():
    with pytest.raises(RoutingError, match="pin A has no free point on the pin grid"):
        router.route(problem(CROSSING, pins=["A"], pin_points=[]), report=quiet)


def test_overlapping_fixed_shapes_of_two_nets_fail():
    clash = CROSSING + [pad("B", METAL1, 250, 1050)]

    with pytest.raises(RoutingError, match="fixed shapes of A and B overlap"):
        router.route(problem(clash), report=quiet)


# ----------------------------------------------------------------------------
# Order of the input
# ----------------------------------------------------------------------------

def test_same_routing_whatever_the_order_of_nets_and_shapes():
    first = router.route(problem(CROSSING, nets=("A", "B")), report=quiet)
    second = router.route(problem(list(reversed(CROSSING)), nets=("B", "A")), report=quiet)

    assert first.edges == second.edges
    assert first.pins == second.pins
