"""Order of the chopper driver's phases"""

import numpy as np

import measure

RECORDS = (("rise", "chopdrv_rise.dat", 0), ("fall", "chopdrv_fall.dat", 1))
NODES = ["v(vdd)", "v(xdut.x1.state)", "v(xdut.x1.in0)", "v(xdut.x1.in1)", "v(xdut.x1.drain0b)",
         "v(xdut.x1.drain1b)"]

# A switch conducts once its gate is past this share of the swing from its off rail, and is fully on
# or off within it of its rail.
EDGE = 0.1


def switch_states(columns):
    """Per phase k and sample: input switches conducting, input switches fully closed, drain phase conducting and
    drain phase fully on, each as a pair of boolean arrays."""
    vdd = columns["v(vdd)"]
    if np.any(vdd <= 0):
        raise measure.MeasureError("VDD is not positive throughout the record")
    conducting, closed, drain_conducting, drain_on = [], [], [], []
    for phase in (0, 1):
        gate = columns[f"v(xdut.x1.in{phase})"] / vdd
        drain = columns[f"v(xdut.x1.drain{phase}b)"] / vdd
        conducting.append(gate > EDGE)
        closed.append(gate > 1 - EDGE)
        drain_conducting.append(drain < 1 - EDGE)
        drain_on.append(drain < EDGE)
    return conducting, closed, drain_conducting, drain_on


def wrong_states(states):
    """Per sample, True where stage1 is not in an allowed state: both input phases conducting, an input phase
    conducting while its own drain phase is not fully on or the other drain phase conducts, or no drain phase
    fully on."""
    conducting, _, drain_conducting, drain_on = states
    wrong = conducting[0] & conducting[1]
    for phase in (0, 1):
        wrong |= conducting[phase] & (~drain_on[phase] | drain_conducting[1 - phase])
    wrong |= ~(drain_on[0] | drain_on[1])
    return wrong


def settled_in(states, index, phase):
    """Whether sample index holds phase: its input closed and its drains fully on, the other phase off."""
    conducting, closed, drain_conducting, drain_on = states
    other = 1 - phase
    return bool(closed[phase][index] and drain_on[phase][index] and not conducting[other][index]
                and not drain_conducting[other][index])


def first_after(time, condition, start):
    """First time at or after start where condition holds, or None."""
    found = np.nonzero(condition & (time >= start))[0]
    return float(time[found[0]]) if len(found) else None


def toggle(time, columns, old):
    """Order errors of one toggle from phase old, and its edge times in s from STATE's midpoint crossing."""
    states = switch_states(columns)
    new = 1 - old
    errors = 0

    # Each entry into a wrong state, then a wrong start or end
    wrong = wrong_states(states)
    errors += int(wrong[0]) + int(np.sum(wrong[1:] & ~wrong[:-1]))
    if not settled_in(states, 0, old):
        print(f"the record does not start in phase {old}")
        errors += 1
    if not settled_in(states, len(time) - 1, new):
        print(f"the record does not end in phase {new}")
        errors += 1

    # STATE's midpoint crossing
    state = columns["v(xdut.x1.state)"] / columns["v(vdd)"]
    moved = np.nonzero((state > 0.5) if new else (state < 0.5))[0]
    if not len(moved) or moved[0] == 0:
        raise measure.MeasureError(f"STATE does not move towards phase {new} inside the record")
    crossing = float(time[moved[0]])

    # Edges: the old input opens, the new drains make, the old drains break, the new input closes
    conducting, _, drain_conducting, drain_on = states
    edges = {"open": first_after(time, ~conducting[old], crossing),
             "make": first_after(time, drain_on[new], crossing),
             "break": first_after(time, ~drain_conducting[old], crossing),
             "close": first_after(time, conducting[new], crossing)}
    for name, when in edges.items():
        if when is None:
            print(f"no {name} edge after STATE moves")
            errors += 1
    return errors, {name: when - crossing for name, when in edges.items() if when is not None}


def figures():
    errors = 0
    found = []
    gaps = []
    for name, path, old in RECORDS:
        columns = measure.read_wrdata(measure.data_path(path), NODES, "time", min_rows=100)
        time = columns["time"]
        print(f"{path}: {len(time)} rows, {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns")
        count, edges = toggle(time, columns, old)
        errors += count
        print(f"STATE {name}s: " + ", ".join(f"{edge} at {when * 1e9:.3f} ns" for edge, when in edges.items())
              + f"; {count} order errors")
        for edge, when in edges.items():
            found.append((f"t_{name}_{edge}_ns", when * 1e9))
        if len(edges) == 4:
            gaps += [edges["make"] - edges["open"], edges["break"] - edges["make"], edges["close"] - edges["break"]]

    result = found + [("order_errors", float(errors))]
    if gaps:
        result.append(("order_gap_ns", min(gaps) * 1e9))
    return result


if __name__ == "__main__":
    measure.run(figures)
