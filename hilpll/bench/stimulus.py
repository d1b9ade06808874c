"""Piecewise-linear sources that the benches drive through their source resistors."""

F_REF = 125e6
T_REF = 1 / F_REF
EDGE_TIME = 100e-12


def pwl(points):
    """Text of an ngspice pwl list from (time, level) POINTS."""
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def clock_points(edges, vdd, stop, period=T_REF, edge_time=EDGE_TIME):
    """Square wave of 50 % duty rising at EDGES, cut at STOP; refuses edges closer than a pulse."""
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + edge_time, vdd), (fall, vdd), (fall + edge_time, 0.0)]
    points = [point for point in points if point[0] < stop]
    points.append((stop, points[-1][1]))
    if any(later[0] <= earlier[0] for earlier, later in zip(points[1:], points[2:])):
        raise ValueError("reference edges closer than a pulse")
    return points


def step_points(time, vdd, stop, edge_time=EDGE_TIME):
    """A rise from 0 to VDD at TIME, held to STOP."""
    return [(0.0, 0.0), (time, 0.0), (time + edge_time, vdd), (stop, vdd)]
