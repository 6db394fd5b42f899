import numpy as np

from .results import COMPONENTS

# Each mechanism is a branch between two terminals, positive from the first to the second.
# igs and igd are the whole gate-source and gate-drain currents, so igcs and igcd are not branches.
BRANCHES = {
    "channel": ("drain", "source", "channel"),
    "igs": ("gate", "source", "igs"),
    "igd": ("gate", "drain", "igd"),
    "igb": ("gate", "body", "igb"),
    "ijs": ("body", "source", "junction"),
    "ijd": ("body", "drain", "junction"),
    "igisl": ("source", "body", "junction"),
    "igidl": ("drain", "body", "junction"),
    "iavld": ("drain", "body", "junction"),
    "iavls": ("source", "body", "junction"),
}


class SplitError(RuntimeError):
    pass


def branches(devices, currents):
    """(component, from net, to net, current) of every mechanism of every device.

    devices: objects with name, drain, gate, source and body nets; currents: {device name: {mechanism: A}}.
    """
    found = []
    for device in devices:
        mechanisms = currents[device.name]
        for name, (start, end, component) in BRANCHES.items():
            found.append((component, getattr(device, start), getattr(device, end), mechanisms[name]))
    return found


def trace(branch_list, fixed, sinks, where="network"):
    """Leakage by what reaches a sink, {component: A}.

    Current is followed in proportion through every net. It enters the cell untagged at a fixed net
    that gives more than it takes, and is tagged by each oxide or junction branch it crosses, the
    last tag standing. A channel branch keeps the tag, and current that reaches a sink untagged is
    channel current. A sink (VSS or an input held low) keeps what it takes beyond what it gives.
    """
    nets = sorted({net for _, start, end, _ in branch_list for net in (start, end)} | set(fixed))
    index = {net: k for k, net in enumerate(nets)}
    kinds = {name: k for k, name in enumerate(COMPONENTS)}
    unknown = sorted(set(sinks) - set(fixed))
    if unknown:
        raise SplitError(f"{where}: sinks {', '.join(unknown)} are not fixed nets")

    size = len(nets)
    inflow = np.zeros(size)
    outflow = np.zeros(size)
    fresh = np.zeros((size, len(COMPONENTS)))       # tagged current entering each net
    carried = np.zeros((size, size))                # channel current from column net to row net
    for component, start, end, current in branch_list:
        if component not in kinds:
            raise SplitError(f"{where}: unknown component {component}")
        if not np.isfinite(current):
            raise SplitError(f"{where}: {component} current from {start} to {end} is {current}")
        if current < 0:
            start, end, current = end, start, -current
        if current == 0 or start == end:
            continue
        a, b = index[start], index[end]
        outflow[a] += current
        inflow[b] += current
        if component == "channel":
            carried[b, a] += current
        else:
            fresh[b, kinds[component]] += current

    # FIXED NETS
    net_given = outflow - inflow
    is_fixed = np.array([net in fixed for net in nets])
    given = np.where(is_fixed, np.maximum(net_given, 0.0), 0.0)
    taken = np.where(is_fixed, np.maximum(-net_given, 0.0), 0.0)
    fresh[:, kinds["channel"]] += given

    # TAGGED FLOW THROUGH EVERY NET
    through = given + inflow
    share = np.divide(1.0, through, out=np.zeros(size), where=through > 0)
    system = np.eye(size) - carried * share[None, :]
    try:
        amounts = np.linalg.solve(system, fresh)
    except np.linalg.LinAlgError as exc:
        raise SplitError(f"{where}: the channel currents form a loop that the trace cannot follow") from exc

    parts = np.zeros(len(COMPONENTS))
    for net in sinks:
        k = index[net]
        parts += taken[k] * share[k] * amounts[k]
    return dict(zip(COMPONENTS, parts.tolist()))
