_PICOSECOND = 1e-12


def seconds(picoseconds):
    return picoseconds * _PICOSECOND
