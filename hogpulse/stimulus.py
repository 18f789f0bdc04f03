"""Clock and data patterns shared by the benches and their post-processing."""

SLOT = 10e-9
FIRST_EDGE = 2e-9
EDGE = 50e-12
VALID = 1e-9
IREF = 10e-6
IDLE = 200e-9


def prbs(count, order, seed):
    """Bits of the x^order + x^(order-1) + 1 sequence, first bit first."""
    mask = (1 << order) - 1
    state = seed & mask
    if state == 0:
        raise ValueError(f"prbs{order} seed must be non-zero")
    bits = []
    for _ in range(count):
        bit = ((state >> (order - 1)) ^ (state >> (order - 2))) & 1
        state = ((state << 1) | bit) & mask
        bits.append(bit)
    return bits


def prbs7(count, seed=0x5A):
    return prbs(count, 7, seed)


def prbs15(count, seed=0x2A5B):
    """The model's long random streams, with a period of 32,767 bits."""
    return prbs(count, 15, seed)


def patterns():
    return {
        "prbs": prbs7(32),
        "burst": [1, 1, 0, 1, 0, 0],
        "stream": [0, 1, 0],
        "history": [1, 0, 1, 0, 1, 0, 1],
        "single": [1],
    }


def edges(count, first=FIRST_EDGE, slot=SLOT):
    return [first + k * slot for k in range(count)]


# slots of the steady data-1 and data-0 pulse in the 'stream' pattern
STEADY_SLOTS = (1, 2)


def pattern_edges(name):
    """Clock edges of a pattern. 'history' stops the clock for IDLE before its last bit."""
    count = len(patterns()[name])
    if name == "history":
        steady = edges(count - 1)
        return steady + [steady[-1] + IDLE]
    return edges(count)


def data_pwl(bits, vdd_name="vdd", first=FIRST_EDGE, slot=SLOT, valid=VALID, edge=EDGE, centres=None):
    """PWL points for data that holds each bit only from `valid` before to `valid` after its clock edge.

    Outside those windows the line carries the opposite of the nearest bit, so a flip-flop that
    samples early or late sends the wrong polarity instead of passing by luck. centres gives the
    clock edges where they are not evenly spaced.
    """
    def level(bit):
        return "{%s}" % vdd_name if bit else "0"

    if centres is None:
        centres = edges(len(bits), first, slot)
    if len(centres) != len(bits):
        raise ValueError(f"{len(bits)} bits but {len(centres)} clock edges")
    points = [(0.0, level(1 - bits[0]))]
    for k, bit in enumerate(bits):
        centre = centres[k]
        opening = centre - valid
        closing = centre + valid
        points.append((opening - edge, level(1 - bit)))
        points.append((opening, level(bit)))
        points.append((closing, level(bit)))
        points.append((closing + edge, level(1 - bit)))
        middle = centre + slot / 2
        if k + 1 < len(bits):
            points.append((middle, level(1 - bit)))
            points.append((middle + edge, level(1 - bits[k + 1])))
    return points


def pwl_text(name, node, points):
    lines = [f"{name} {node} 0 pwl("]
    for time, value in points:
        lines.append(f"+ {time * 1e9:.4f}n {value}")
    lines.append("+ )")
    return "\n".join(lines)
