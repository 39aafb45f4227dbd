def _edge(start, slew):
    return start, start + slew


def ramp(start, slew):
    return [*_edge(start, slew)]
