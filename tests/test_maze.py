# ----------------------------------------------------------------------------
# test_maze.py
# Negotiated maze routing and the hints it gives the solver
# ----------------------------------------------------------------------------

from ortools.sat.python import cp_model

from generator import router
from generator.maze import Maze
from generator.router import Graph, Model, Shape, METAL1
from router_cases import CROSSING, EVERYWHERE, HEIGHT, NOWHERE, problem

def graph(fixed=CROSSING, poly=EVERYWHERE, metal2=EVERYWHERE):
    return Graph(problem(fixed, poly, metal2))


def solve(model):
    model.model.AddAssumptions(list(model.enable.values()))
    engine = router.solver(1e-6)
    return engine.Solve(model.model)


# ----------------------------------------------------------------------------
# Settled routings
# ----------------------------------------------------------------------------

def test_crossing_settles_on_poly():
    sketch = Maze(graph()).route(16)

    assert sketch.conflicts == 0
    assert sketch.metal2 == []
    assert set(sketch.edges) == {"A", "B"}


def test_crossing_without_poly_settles_on_metal2():
    sketch = Maze(graph(poly=NOWHERE), ("A", "B")).route(16)

    assert sketch.conflicts == 0
    assert len(sketch.metal2) == 1


def test_settled_routing_is_a_solution_at_once():
    shared = graph()
    sketch = Maze(shared).route(16)
    model = Model(shared, ())

    assert router.hint_sketch(model, sketch)
    assert solve(model) in (cp_model.OPTIMAL, cp_model.FEASIBLE)


def test_same_routing_twice():
    first = Maze(graph()).route(16)
    second = Maze(graph()).route(16)

    assert first == second


# ----------------------------------------------------------------------------
# Routings that do not settle
# ----------------------------------------------------------------------------

def test_crossing_without_poly_or_metal2_keeps_its_conflicts():
    sketch = Maze(graph(poly=NOWHERE)).route(16)

    assert sketch.conflicts > 0


def test_no_round_gives_no_routing():
    assert Maze(graph()).route(0) is None


def test_terminal_out_of_reach_gives_no_routing():
    walled = CROSSING + [Shape("B", METAL1, (1420, 0, 1580, HEIGHT))]

    assert Maze(graph(walled, poly=NOWHERE, metal2=NOWHERE)).route(16) is None


def test_hint_with_an_edge_the_model_lacks_is_refused():
    shared = graph(poly=NOWHERE)
    sketch = Maze(shared, ("A", "B")).route(16)
    model = Model(shared, ())

    assert not router.hint_sketch(model, sketch)
