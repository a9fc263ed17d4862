import math
import tomllib
from functools import lru_cache
from pathlib import Path
from typing import NamedTuple

from swathsizer.card import Card
from swathsizer.kit import DEVICES, KitError, model_library
from swathsizer.operating import DATA, point

PELGROM = DATA / "pelgrom.toml"
# The card's mismatch section, whose geometry factor the coefficient is fitted in
SECTION = "tt_mm"
# The card's models end at L = 20.2 um; longer devices are stacks of 20 um segments.
SEGMENT = 20.0


class MismatchError(KitError):
    pass


class Finger(NamedTuple):
    """A group of equal fingers in parallel: W and L of one finger in um, and their count."""
    w: float
    l: float
    fingers: int = 1

    @property
    def ratio(self):
        return self.fingers * self.w / self.l


# PELGROM

@lru_cache(maxsize=None)
def coefficient(device, path=PELGROM):
    """The fitted threshold coefficient of one device in V um, from swathsizer pelgrom's results."""
    if device not in DEVICES:
        raise MismatchError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path}: the Pelgrom fit does not exist (make characterise writes it)")
    try:
        results = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MismatchError(f"{path}: not valid TOML, {error}") from None
    try:
        value = results[device]["fitted_coefficient_mv_um"]
    except KeyError:
        raise MismatchError(f"{path}: no fitted_coefficient_mv_um for {device}") from None
    if not isinstance(value, (int, float)) or not value > 0:
        raise MismatchError(f"{path}: the coefficient of {device} is {value!r}, not a positive number")
    return value * 1e-3


@lru_cache(maxsize=None)
def card(device):
    return Card(model_library(), SECTION, device)


@lru_cache(maxsize=None)
def geometry_factor(device, w, l):
    """The card's own width and length factor on its mismatch term, 1 for a large device."""
    model = card(device)
    plain = model.global_value(f"sw_mm_vth0_sky130_fd_pr__{device}") / math.sqrt(w * l)
    return model.sigma("delvto", w, l) / plain


def sigma_vt(device, w, l):
    """Standard deviation of one finger's threshold in V: the coefficient over the root of the gate area,
    times the card's geometry factor."""
    if not (w > 0 and l > 0):
        raise MismatchError(f"W = {w!r} and L = {l!r} um must be positive")
    area = w * l
    # a stack of 20 um segments has the card's factor of one segment and the area of all of them
    return coefficient(device) * geometry_factor(device, w, min(l, SEGMENT)) / math.sqrt(area)


def group_sigma_vt(device, group):
    """Threshold sigma of a group of parallel fingers, as one device."""
    return sigma_vt(device, group.w, group.l) / math.sqrt(group.fingers)


# MIRRORS

def mirror_sigmas(device, corner, diode, copies, current, vds):
    """Relative sigma of each copy's current against the diode's current share, as fractions.

    The diode carries current. Every device sits at the diode's current density, where g_m/I_D is read
    from the tables at V_DS, so each copy's error is (g_m/I_D) times the root sum of the two threshold
    sigmas."""
    if not copies:
        raise MismatchError("a mirror needs at least one copy")
    lengths = {diode.l, *(copy.l for copy in copies)}
    if len(lengths) != 1:
        raise MismatchError("the copies and the diode must have one length, to sit at one current density")
    density = current / diode.ratio
    gm_id = point(device, corner, diode.l, vds, density).gm_id
    own = group_sigma_vt(device, diode)
    return [gm_id * math.hypot(own, group_sigma_vt(device, copy)) for copy in copies]


def worst_mirror_sigma(device, corner, diode, copies, current, vds):
    """The greatest relative sigma over the copies, and which copy it is."""
    sigmas = mirror_sigmas(device, corner, diode, copies, current, vds)
    index = max(range(len(sigmas)), key=lambda k: sigmas[k])
    return sigmas[index], index


def device_sigma(device, corner, group, current, vds):
    """Relative sigma of one group's current at a given current, from its own threshold alone."""
    density = current / group.ratio
    return point(device, corner, group.l, vds, density).gm_id * group_sigma_vt(device, group)


def systematic_error(device, corner, group, current, vds_diode, vds_copy):
    """Relative error of a copy whose drain sits at another voltage than its diode's, from g_ds/I_D."""
    density = current / group.ratio
    middle = 0.5 * (vds_diode + vds_copy)
    return point(device, corner, group.l, middle, density).gds_id * (vds_copy - vds_diode)


# NEURON BUDGET

def output_sigma(sigma_n, sigma_p, sigma_d, branches=4, scale=1.125):
    """Relative sigma of y at mid-scale, in fractions of I_ref, from per-device sigmas.

    Each active branch's output copy moves with its own error and its input device's, at x + w of scale
    times I_ref. Each reference moves with its own error, and the bank input device's error moves all of
    them together."""
    variance = branches * scale ** 2 * 2 * sigma_n ** 2 + branches * sigma_p ** 2 + branches ** 2 * sigma_d ** 2
    return math.sqrt(variance)
