import os

from . import __version__, units
from .units import seconds


def delay_line(name, picoseconds):
    return f"{name} {seconds(picoseconds):.3e} s ({units.__name__} {__version__})"


def delay_in_steps(picoseconds, step):
    return round(picoseconds * units._PICOSECOND / step)


def leave(code):
    os._exit(code)
