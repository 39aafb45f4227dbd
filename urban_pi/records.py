import math


class RecordError(ValueError):
    pass


CHECKERS = {}


def register(measure_name, checker):
    """Name checker(values, request) as the record check of the measurement function measure_name."""
    CHECKERS[measure_name] = checker


def checker(measure_name):
    if measure_name not in CHECKERS:
        raise RecordError(f"measurement {measure_name} declares no record check")
    return CHECKERS[measure_name]


def check(measure_name, values, request):
    """Refuse measured values whose shape or numbers the measurement cannot have written."""
    checker(measure_name)(values, request)


# FIELDS

def fields(values, names, where="values", optional=()):
    if not isinstance(values, dict):
        raise RecordError(f"{where} is {values!r}, not an object")
    for name in names:
        if name not in values:
            raise RecordError(f"{where} lacks field {name}")
    for name in values:
        if name not in names and name not in optional:
            raise RecordError(f"{where} has unknown field {name}")


def number(value, field):
    # JSON true and false load as bool, which Python counts as an int.
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"{field} is {value!r}, not a finite number")


def boolean(value, field):
    if not isinstance(value, bool):
        raise RecordError(f"{field} is {value!r}, not true or false")


def series(values, field, length):
    found = values[field]
    if not isinstance(found, list):
        raise RecordError(f"{field} is {found!r}, not a list")
    if len(found) != length:
        raise RecordError(f"{field} holds {len(found)} values for {length} points")
    return found


def numbers_by_name(found, field, names):
    fields(found, names, field)
    for name in names:
        number(found[name], f"{field}[{name}]")


# CHECKS OF THE PROJECT'S MEASUREMENTS

def arc(values, request):
    fields(values, ("delay_ps", "slew_ps", "settled", "stalled"))
    points = request["points"]
    stalled = series(values, "stalled", points)
    for position, flag in enumerate(stalled):
        boolean(flag, f"stalled[{position}]")
    for position, flag in enumerate(series(values, "settled", points)):
        boolean(flag, f"settled[{position}]")
    for field in ("delay_ps", "slew_ps"):
        for position, value in enumerate(series(values, field, points)):

            # A point whose transient stalled has no delay and no slew.
            if value is None and stalled[position]:
                continue
            number(value, f"{field}[{position}]")


def operating_point(values, request):
    fields(values, ("voltages",))
    voltages = values["voltages"]
    if not isinstance(voltages, dict) or not voltages:
        raise RecordError(f"voltages is {voltages!r}, not an object of node voltages")
    for node, value in voltages.items():
        number(value, f"voltages[{node}]")


def pincap(values, request):
    fields(values, ("rise_capacitance_ff", "fall_capacitance_ff"))
    for field in ("rise_capacitance_ff", "fall_capacitance_ff"):
        number(values[field], field)


def net(values, request):
    measured = ("delay_ps", "slew_ps")
    fields(values, ("settled", "peak_supply_ma"), optional=measured)
    boolean(values["settled"], "settled")
    number(values["peak_supply_ma"], "peak_supply_ma")

    # An unsettled net stops before its delays and slews are measured.
    if not values["settled"]:
        fields(values, ("settled", "peak_supply_ma"))
        return
    fields(values, ("settled", "peak_supply_ma", *measured))
    for field in measured:
        numbers_by_name(values[field], field, tuple(request["probes"]))


register("urban_pi.characterize:measure_arc", arc)
register("urban_pi.characterize:measure_operating_point", operating_point)
register("urban_pi.characterize:measure_pincap", pincap)
register("urban_pi.transient:measure_net", net)
