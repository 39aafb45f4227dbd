from .. import units
from ..units import seconds
from . import stimulus


def ramps(slews):
    return [stimulus.ramp(seconds(0), units.seconds(slew)) for slew in slews]
