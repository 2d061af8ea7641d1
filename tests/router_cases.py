# ----------------------------------------------------------------------------
# router_cases.py
# Small hand-made routing problems for the router tests
# ----------------------------------------------------------------------------

from generator.router import Problem, Shape, POLY, METAL1, METAL2

WIDTH   = 3000
HEIGHT  = 2100
COLUMNS = list(range(250, WIDTH, 250))
ROWS    = list(range(210, HEIGHT, 210))
EVERYWHERE = (0, 0, WIDTH, HEIGHT)
NOWHERE    = (0, 0, 0, 0)


def pad(net, layer, x, y):
    return Shape(net, layer, (x - 80, y - 130, x + 80, y + 130))


# Net A runs left to right and net B bottom to top, both from Metal1 pads
CROSSING = [
    pad("A", METAL1, 250, 1050), pad("A", METAL1, 2750, 1050),
    pad("B", METAL1, 1500, 210), pad("B", METAL1, 1500, 1890),
]


def problem(fixed, poly=EVERYWHERE, metal2=EVERYWHERE, nets=("A", "B"), **settings):
    bounds = {POLY: poly, METAL1: EVERYWHERE, METAL2: metal2}
    return Problem("case", list(COLUMNS), list(ROWS), bounds, list(fixed), list(nets), **settings)
