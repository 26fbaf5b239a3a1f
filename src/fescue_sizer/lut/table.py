import math
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from ..errors import FescueError
from .sweep import QUANTITIES

AXES = ("temp", "l", "vgs", "vds", "vsb")
NOISE_AXES = ("temp", "l", "noise_vgs", "noise_vds")
NOISE = ("noise_10k", "noise_1meg")
# Quantities that scale with the finger width; the rest are per device or per width already
EXTENSIVE = ("gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "noise_10k", "noise_1meg")
UNITS = {"id_w": "A/um", "gm": "S", "gds": "S", "gmb": "S", "cgg": "F", "cgs": "F", "cgd": "F", "cdd": "F",
         "vth": "V", "vdsat": "V", "noise_10k": "A^2/Hz", "noise_1meg": "A^2/Hz"}
AXIS_UNITS = {"temp": "C", "l": "um", "vgs": "V", "vds": "V", "vsb": "V", "noise_vgs": "V", "noise_vds": "V"}

# RANGES
# The temperatures of the kit's corners in signoff/*.limits.toml, and the magnitudes that the 1.8 V
# devices take at their terminals. Every table's grid lies inside these; lengths go by the model bins.
KIT = {"temp": (-40.0, 125.0), "vgs": (0.0, 1.8), "vds": (0.0, 1.8), "vsb": (0.0, 1.8)}
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
ZERO_CELSIUS = 273.15
# gm/ID is taken at 27 C wherever a bias point is set from it
GM_ID_TEMPERATURE = 27.0


def within_kit(argument, axis, value):
    low, high = KIT[axis]
    if not low <= value <= high:
        raise FescueError(f"{argument} is {value:g} {AXIS_UNITS[axis]}, outside {low:g} to {high:g} "
                          f"{AXIS_UNITS[axis]}, the kit's range")
    return value


def gm_id_ceiling(temp):
    """q/kT, which gm/ID would reach in weak inversion at a slope factor of one."""
    return 1 / (BOLTZMANN_OVER_CHARGE * (temp + ZERO_CELSIUS))


def gm_id_within(argument, value, temp=GM_ID_TEMPERATURE):
    ceiling = gm_id_ceiling(temp)
    if not 0 < value < ceiling:
        raise FescueError(f"{argument} is {value:g} 1/V, outside 0 to {ceiling:.2f} 1/V: gm/ID lies above zero "
                          f"and under q/kT at {temp:g} C")
    return value


class Table:
    def __init__(self, path, device=None, corner=None):
        self.path = Path(path)
        if not self.path.is_file():
            raise FescueError(f"{self.path}: no device table; write it with 'fescue-sizer lut'")
        try:
            with np.load(self.path, allow_pickle=False) as data:
                self.data = {key: data[key] for key in data.files}
        except (OSError, ValueError, zipfile.BadZipFile, EOFError) as error:
            raise FescueError(f"{self.path}: not a readable device table ({error})") from None
        missing = [key for key in (*AXES, *NOISE_AXES, *QUANTITIES, *NOISE, "device", "corner", "w_um")
                   if key not in self.data]
        if missing:
            raise FescueError(f"{self.path}: device table lacks {', '.join(missing)}")
        self.device = str(self.data["device"])
        self.corner = str(self.data["corner"])
        # IDENTITY
        # The file name is only a name, so the table's own record decides what it holds.
        for asked, held, what in ((device, self.device, "device"), (corner, self.corner, "corner")):
            if asked is not None and asked != held:
                raise FescueError(f"{self.path}: the table records {what} {held}, not the {asked} asked for; "
                                  "write it again with 'fescue-sizer lut'")
        try:
            self.width = float(self.data["w_um"])
        except (TypeError, ValueError):
            raise FescueError(f"{self.path}: w_um is not a number") from None
        if not math.isfinite(self.width) or self.width <= 0:
            raise FescueError(f"{self.path}: w_um is {self.width:g}, not a width")
        for axis in (*AXES, *NOISE_AXES):
            values = self.data[axis]
            if (values.ndim != 1 or values.size < 1 or not np.issubdtype(values.dtype, np.number)
                    or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0)):
                raise FescueError(f"{self.path}: axis {axis} is not a rising list of finite numbers")
        if np.any(self.data["l"] <= 0):
            raise FescueError(f"{self.path}: axis l holds a length that is not above zero")
        shape = tuple(self.data[axis].size for axis in AXES)
        noise_shape = tuple(self.data[axis].size for axis in NOISE_AXES)
        for name in QUANTITIES:
            if self.data[name].shape != shape:
                raise FescueError(f"{self.path}: {name} has shape {self.data[name].shape}, the grid {shape}")
        for name in NOISE:
            if self.data[name].shape != noise_shape:
                raise FescueError(f"{self.path}: {name} has shape {self.data[name].shape}, the grid {noise_shape}")
        for name in (*QUANTITIES, *NOISE):
            if not np.issubdtype(self.data[name].dtype, np.number) or not np.all(np.isfinite(self.data[name])):
                raise FescueError(f"{self.path}: {name} holds values that are not finite numbers")
        self.interpolators = {}

    def axis(self, name):
        return self.data[name]

    def covers(self, argument, axis, value):
        values = self.data[axis]
        if not values.min() - 1e-9 <= value <= values.max() + 1e-9:
            raise FescueError(f"{argument} is {value:g} {AXIS_UNITS[axis]}, outside {values.min():g} to "
                              f"{values.max():g} {AXIS_UNITS[axis]}, the {axis} axis of {self.path}")
        return value

    # INTERPOLATION
    # L enters as log(L) because the device quantities follow 1/L rather than L.
    def interpolator(self, name):
        if name not in self.interpolators:
            axes = NOISE_AXES if name in NOISE else AXES
            grid = tuple(np.log(self.data[axis]) if axis == "l" else self.data[axis] for axis in axes)
            self.interpolators[name] = RegularGridInterpolator(grid, self.data[name].astype(float))
        return self.interpolators[name]

    def inside(self, axis, value):
        values = self.data[axis]
        if not values.min() - 1e-9 <= value <= values.max() + 1e-9:
            raise FescueError(f"{self.device} {self.corner}: {axis} = {value:g} is outside the table "
                              f"({values.min():g} to {values.max():g}); the table never extrapolates")
        return min(max(value, values.min()), values.max())

    def value(self, name, l, vgs, vds, vsb=0.0, temp=27.0, w_um=None):
        if name not in (*QUANTITIES, *NOISE):
            raise FescueError(f"unknown table quantity '{name}': {', '.join((*QUANTITIES, *NOISE))}")
        if name in NOISE:
            if vsb != 0:
                raise FescueError("the noise sub-grid holds VSB = 0 only")
            point = (self.inside("temp", temp), math.log(self.inside("l", l)),
                     self.inside("noise_vgs", vgs), self.inside("noise_vds", vds))
        else:
            point = (self.inside("temp", temp), math.log(self.inside("l", l)), self.inside("vgs", vgs),
                     self.inside("vds", vds), self.inside("vsb", vsb))
        result = float(self.interpolator(name)([point])[0])
        if w_um is not None and name in EXTENSIVE:
            result *= w_um / self.width
        return result

    def ratio(self, top, bottom, what, l, vgs, vds, vsb, temp):
        below = self.value(bottom, l, vgs, vds, vsb, temp)
        if below <= 0:
            raise FescueError(f"{self.device} {self.corner}: {what} is undefined at VGS = {vgs:g} V, "
                              f"VDS = {vds:g} V, where {bottom} is {below:g}")
        return self.value(top, l, vgs, vds, vsb, temp) / below

    def gm_id(self, l, vgs, vds, vsb=0.0, temp=27.0):
        return self.ratio("gm", "id_w", "gm/ID", l, vgs, vds, vsb, temp) / self.width

    def gm_gds(self, l, vgs, vds, vsb=0.0, temp=27.0):
        return self.ratio("gm", "gds", "gm/gds", l, vgs, vds, vsb, temp)

    def ft(self, l, vgs, vds, vsb=0.0, temp=27.0):
        return self.ratio("gm", "cgg", "fT", l, vgs, vds, vsb, temp) / (2 * math.pi)

    # INVERSION
    def vgs_for(self, quantity, target, l, vds, vsb=0.0, temp=27.0):
        """VGS on the strong side of the gm/ID peak that gives gm/ID or id/W equal to target."""
        if quantity not in ("gm_id", "id_w"):
            raise FescueError(f"cannot invert '{quantity}': give gm_id or id_w")
        vgs = self.data["vgs"]
        self.value("gm", l, vgs[0], vds, vsb, temp)
        points = [(temp, math.log(l), v, vds, vsb) for v in vgs]
        gm = self.interpolator("gm")(points)
        current = self.interpolator("id_w")(points) * self.width
        with np.errstate(divide="ignore", invalid="ignore"):
            curve = gm / current if quantity == "gm_id" else current / self.width
        valid = np.isfinite(curve) & (current > 0)
        start = int(np.argmax(np.where(valid, gm / np.where(current > 0, current, np.inf), -np.inf)))
        side_vgs, side = vgs[start:], curve[start:]
        # gm/ID falls and id/W rises from the peak upwards
        order = side[::-1] if quantity == "gm_id" else side
        grid = side_vgs[::-1] if quantity == "gm_id" else side_vgs
        if not order.min() <= target <= order.max() or np.any(np.diff(order) <= 0):
            raise FescueError(f"{self.device} {self.corner}: {quantity} = {target:g} is not reached between "
                              f"VGS {side_vgs[0]:g} and {side_vgs[-1]:g} V at L = {l:g} um")
        return float(np.interp(target, order, grid))

    # RATIOS BY NAME
    RATIOS = ("gm_gds", "ft", "id_w", "cgg_w")

    def look_up(self, ratio, gm_id, lengths, vds, vsb=0.0, temp=27.0):
        """A named ratio at the given gm/ID for each L, in the way of pygmid's look_up."""
        if ratio not in self.RATIOS:
            raise FescueError(f"unknown ratio '{ratio}': {', '.join(self.RATIOS)}")
        if np.size(lengths) == 0:
            raise FescueError(f"look_up of {ratio} was given no lengths")
        values = []
        for l in np.atleast_1d(lengths):
            l = float(l)
            vgs = self.vgs_for("gm_id", gm_id, l, vds, vsb, temp)
            if ratio == "gm_gds":
                values.append(self.gm_gds(l, vgs, vds, vsb, temp))
            elif ratio == "ft":
                values.append(self.ft(l, vgs, vds, vsb, temp))
            elif ratio == "id_w":
                values.append(self.value("id_w", l, vgs, vds, vsb, temp))
            else:
                values.append(self.value("cgg", l, vgs, vds, vsb, temp) / self.width)
        return np.array(values)

    def id_w(self, gm_id, l, vds, vsb=0.0, temp=27.0):
        vgs = self.vgs_for("gm_id", gm_id, l, vds, vsb, temp)
        return self.value("id_w", l, vgs, vds, vsb, temp)


def path(device, corner, folder="build/lut"):
    return Path(folder) / f"{device}-{corner}.npz"


def load(device, corner, folder="build/lut"):
    return Table(path(device, corner, folder), device, corner)
