import collections
import math

import numpy as np

BETAS = tuple(0.25 * step for step in range(13))


class BetaError(ValueError):
    pass


# SWEEP OF THE SINGLE-NET MODEL

def check_sweep(betas, delays):
    """Refuse a sweep whose betas and far-end delays do not both rise strictly, point by point."""
    betas, delays = tuple(betas), tuple(delays)
    if len(betas) != len(delays):
        raise BetaError(f"a sweep of {len(betas)} betas and {len(delays)} delays")
    if len(betas) < 2:
        raise BetaError(f"a sweep needs at least two betas, not {len(betas)}")
    for value in betas + delays:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BetaError(f"the sweep's value {value!r} is not a finite number")
    if any(later <= earlier for earlier, later in zip(betas, betas[1:])):
        raise BetaError(f"the sweep's betas do not rise strictly: {', '.join(f'{value:g}' for value in betas)}")
    if any(later <= earlier for earlier, later in zip(delays, delays[1:])):
        raise BetaError(f"the far-end delays of the sweep do not rise strictly with beta: "
                        f"{', '.join(f'{value:.4g}' for value in delays)} ps")
    return betas, delays


def match(betas, delays, target):
    """The beta at which the sweep's far-end delay meets target, linear between the two betas around it."""
    betas, delays = check_sweep(betas, delays)
    if not delays[0] <= target <= delays[-1]:
        side = "below" if target < delays[0] else "above"
        raise BetaError(f"the target of {target:g} ps lies {side} the sweep's {delays[0]:g} to {delays[-1]:g} ps")
    upper = next(position for position in range(1, len(delays)) if delays[position] >= target)
    share = (target - delays[upper - 1]) / (delays[upper] - delays[upper - 1])
    return betas[upper - 1] + share * (betas[upper] - betas[upper - 1])


def delay_at(betas, delays, value):
    """The sweep's far-end delay at a beta, linear between its two neighbours on the sweep."""
    betas, delays = check_sweep(betas, delays)
    if not betas[0] <= value <= betas[-1]:
        raise BetaError(f"beta {value:g} lies outside the sweep's {betas[0]:g} to {betas[-1]:g}")
    return float(np.interp(value, betas, delays))


# FIT

def fit(pairs):
    """The one beta that minimises the summed squared far-end delay error of the nets, each pair being a net's sweep
    (far-end delay by beta) and its coupled deck's far-end delay.

    Between two betas of the joined sweeps every net's delay is linear in beta, so the summed squared error is a
    parabola there. We take each interval's least point in closed form and keep the least of all, which is the exact
    minimum over the betas that every sweep covers."""
    if not pairs:
        raise BetaError("no net to fit a beta on")
    sweeps = []
    for sweep, target in pairs:
        betas, delays = check_sweep(sorted(sweep), [sweep[value] for value in sorted(sweep)])
        if isinstance(target, bool) or not isinstance(target, (int, float)) or not math.isfinite(target):
            raise BetaError(f"the coupled far-end delay {target!r} is not a finite number")
        sweeps.append((betas, delays, target))

    # Betas that every sweep covers
    low, high = max(betas[0] for betas, _, _ in sweeps), min(betas[-1] for betas, _, _ in sweeps)
    knots = sorted({value for betas, _, _ in sweeps for value in betas if low <= value <= high})
    if len(knots) < 2:
        raise BetaError(f"the sweeps share no interval of beta (from {low:g} to {high:g})")

    # Least point of each interval's parabola
    best = None
    for start, end in zip(knots, knots[1:]):
        errors = []
        for betas, delays, target in sweeps:
            near, far = delay_at(betas, delays, start), delay_at(betas, delays, end)
            errors.append((near - target, far - near))
        share = -sum(error * rise for error, rise in errors) / sum(rise * rise for _, rise in errors)
        share = min(1.0, max(0.0, share))
        squared = sum((error + share * rise) ** 2 for error, rise in errors)
        if best is None or squared < best[0]:
            best = (squared, start + share * (end - start))
    return best[1]


# HALVES OF THE NETS

def halves(net_names):
    """The two halves of the nets: in name order, alternately into the first half, which the fit takes, and the
    second."""
    names = sorted(net_names)
    repeated = sorted(name for name, count in collections.Counter(names).items() if count > 1)
    if repeated:
        raise BetaError(f"net {', '.join(repeated)} is given twice")
    first, second = tuple(names[0::2]), tuple(names[1::2])
    if not first or not second:
        raise BetaError(f"{len(names)} net{'' if len(names) == 1 else 's'} leaves a half empty; the halves need "
                        f"two nets at least")
    return first, second
