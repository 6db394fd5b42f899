from dataclasses import asdict, dataclass

import numpy as np

UNKNOWN = 2
NODE_LIMIT = 1_000_000


class SearchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Found:
    vector: str              # bits in the model's input order; empty when no vector was reached
    leakage_w: float
    nodes: int
    evaluations: int
    limit: int
    proved: bool             # the vector is least; false where the node limit stopped the search
    floor_w: float           # no vector leaks less than this
    gap_w: float             # leakage_w less floor_w

    def as_dict(self):
        return asdict(self)


def branch_and_bound(model, order=None, limit=NODE_LIMIT):
    """Least-leakage vector of a model with bound(values) over its primary inputs, depth first.

    values holds 0, 1 or UNKNOWN per input, in the model's input order; order lists the inputs to
    branch on, first to last. A node counts when it is visited. Children are pushed only when their
    bound is below the best leakage found so far, and a node whose bound is no longer below it when
    it comes off the stack is dropped uncounted. The search stops before the visit that would pass
    the limit, and then reports the least bound of the nodes left as its floor.
    """
    width = len(model.block.inputs)
    order = list(range(width)) if order is None else list(order)
    if sorted(order) != list(range(width)):
        raise SearchError(f"branch order {order} is not a permutation of the {width} inputs")
    if not isinstance(limit, int) or isinstance(limit, bool) or limit < 1:
        raise SearchError(f"node limit {limit!r} is not a positive count")

    root = (UNKNOWN,) * width
    evaluations = 1
    stack = [(model.bound(root), 0, root)]
    best, best_values, nodes = float("inf"), None, 0
    while stack:
        bound, depth, values = stack.pop()
        if bound >= best:
            continue
        if nodes == limit:
            stack.append((bound, depth, values))
            break
        nodes += 1
        if depth == width:
            best, best_values = bound, values
            continue
        children = []
        for bit in (0, 1):
            child = list(values)
            child[order[depth]] = bit
            child = tuple(child)
            evaluations += 1
            child_bound = model.bound(child)
            if child_bound < best:
                children.append((child_bound, bit, child))
        # least bound on top, and 0 before 1 on a tie
        for child_bound, _, child in sorted(children, key=lambda entry: (entry[0], entry[1]), reverse=True):
            stack.append((child_bound, depth + 1, child))

    left = [bound for bound, _, _ in stack if bound < best]
    proved = not left
    floor = best if proved else min(left)
    vector = "".join(str(bit) for bit in best_values) if best_values is not None else ""
    return Found(vector, best, nodes, evaluations, limit, proved, floor, best - floor)


def exhaustive(model):
    """{vector: leakage} of every whole vector, in counting order."""
    width = len(model.block.inputs)
    found = {}
    for number in range(1 << width):
        label = format(number, f"0{width}b")
        found[label] = model.bound(tuple(int(bit) for bit in label))
    return found


def least(leakages):
    """The least-leakage vector of {vector: leakage} and its leakage; a tie goes to the first listed."""
    if not leakages:
        raise SearchError("no vectors to choose from")
    vector = min(leakages, key=lambda label: leakages[label])
    return vector, leakages[vector]


def random_search(model, evaluations, seed):
    """Least leakage over the given number of random whole vectors, drawn with a fixed seed."""
    if evaluations < 1:
        raise SearchError(f"{evaluations} random evaluations asked for")
    width = len(model.block.inputs)
    generator = np.random.default_rng(seed)
    best, best_vector = float("inf"), ""
    for bits in generator.integers(0, 2, size=(evaluations, width)):
        values = tuple(int(bit) for bit in bits)
        leakage = model.bound(values)
        if leakage < best:
            best, best_vector = leakage, "".join(str(bit) for bit in values)
    return best_vector, best
