UI = 625e-12
PERIOD = 2 * UI


def pwl_bits(bits, start, unit, high, edge, low=0.0):
    """PWL points of an NRZ pattern: bit k fills [start + k*unit, start + (k+1)*unit)."""
    level = low + (high - low) * bits[0]
    points = [(0.0, level)]
    for k in range(1, len(bits)):
        new = low + (high - low) * bits[k]
        if new != level:
            t = start + k * unit
            points += [(t - edge / 2, level), (t + edge / 2, new)]
            level = new
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def pwl_clock(start, stop, period, high, edge, phase=0.0, low=0.0):
    """A clock whose rising edges sit at start + phase + k*period."""
    points = [(0.0, low)]
    t = start + phase
    while t < stop:
        points += [(t - edge / 2, low), (t + edge / 2, high),
                   (t + period / 2 - edge / 2, high), (t + period / 2 + edge / 2, low)]
        t += period
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def bus(node_prefix, width):
    return " ".join(f"{node_prefix}{bit}" for bit in range(width - 1, -1, -1))


def wrap(line, width=200):
    """Split a long element line into ngspice continuation lines."""
    words, out, current = line.split(" "), [], ""
    for word in words:
        if current and len(current) + len(word) + 1 > width:
            out.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    out.append(current)
    return "\n".join(out)
