"""Process kit and the devices that FINCH sizes."""

import dataclasses
import os
import pathlib
import re

from finch import FinchError

KIT = "sky130A"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 85)

# model files that the fet corners of the combined library read
MODEL_FILES = (
    "sky130.lib.spice",
    "continuous/models_fet.spice",
    "continuous/models_global.spice",
    *(f"continuous/parameters_fet_{corner}.spice" for corner in CORNERS),
)


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    finger_width: float
    lengths: tuple
    vgs_min: float
    width_reason: str
    logic_width: float | None = None
    logic_lengths: tuple = ()

    @property
    def subcircuit(self):
        return f"sky130_fd_pr__{self.name}"


def _millivolts(start, stop, step):
    return tuple(round(value / 1000, 3) for value in range(start, stop + 1, step))


# magnitudes for the pfet: VSG, VSD, VBS and the current out of its drain
VGS_MAX = 1.58
VGS_STEP = 0.01
VDS = _millivolts(50, 1600, 50)
VSB = _millivolts(0, 1200, 200)

DEVICES = {
    "nfet_01v8_lvt": Device(
        name="nfet_01v8_lvt",
        polarity="n",
        finger_width=2.0,
        lengths=(0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0),
        vgs_min=0.0,
        width_reason="the MN, N replica, cascode and switch finger of the replica core",
        logic_width=0.42,
        logic_lengths=(1.0, 2.0, 4.0)),
    "pfet_01v8_lvt": Device(
        name="pfet_01v8_lvt",
        polarity="p",
        finger_width=5.6,
        lengths=(0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0),
        vgs_min=0.0,
        width_reason="the MP, P replica, cascode and switch finger of the replica core",
        logic_width=0.42,
        logic_lengths=(1.0, 2.0, 4.0)),
    "nfet_03v3_nvt": Device(
        name="nfet_03v3_nvt",
        polarity="n",
        finger_width=5.0,
        lengths=(0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9),
        vgs_min=-0.5,
        width_reason=("inside the model's widest bin (4 um to 101 um) and 1 um clear of its lower edge, "
                      "so a drawn width that shrinks in process never changes bin; the lower input pair "
                      "needs tens of micrometres per side, which five to twenty fingers give"),
        logic_width=None,
        logic_lengths=()),
}


def device(name):
    try:
        return DEVICES[name]
    except KeyError:
        known = ", ".join(DEVICES)
        raise FinchError(f"no device {name!r} in the device list ({known})") from None


def vgs_grid(dev):
    start = round(dev.vgs_min * 1000)
    stop = round(VGS_MAX * 1000)
    return _millivolts(start, stop, round(VGS_STEP * 1000))


def table_name(corner, temp):
    return f"{corner}_{temp}"


def check_corner(corner, temp):
    if corner not in CORNERS:
        raise FinchError(f"no table for corner {corner!r} (tabled: {', '.join(CORNERS)})")
    if temp not in TEMPERATURES:
        raise FinchError(f"no table at {temp} C (tabled: {', '.join(str(t) for t in TEMPERATURES)} C)")


def kit_root(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FinchError("PDK_ROOT is not set")
    if kit != KIT:
        raise FinchError(f"kit {kit!r} is not supported; FINCH sizes for {KIT}")
    path = pathlib.Path(root) / kit
    if not path.is_dir():
        raise FinchError(f"kit {kit} not found under PDK_ROOT ({root})")
    return path


def model_library(kit=KIT):
    path = kit_root(kit) / "libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise FinchError(f"model library not found: {path}")
    return path


# the resistor and capacitor settings that a limits file's corner may name; a corner that names none is typical
RESCAP = ("low", "high")
# the switches and factors that the kit's corner sections set ahead of their files, after the mismatch switch
HEADER_PARAMETERS = ("MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")
MODEL_SOURCES = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")


def _setting(value, what):
    if value is None:
        return None
    if value not in RESCAP:
        raise FinchError(f"{what} setting {value!r} is not one of {', '.join(RESCAP)}")
    return value


def model_header(process, res=None, cap=None, mismatch=False, kit=KIT):
    """The model lines of one corner, in the order of the kit's own corner sections.

    The process sets the fet parameters and the discrete models, res and cap ("low", "high" or None for
    typical) set the resistor and capacitor parameters, as the sign-off builds its header from a limits file's
    corner. The kit's process sections (.lib ... tt) always read typical resistors and capacitors. With
    mismatch, each device draws its own mismatch, as in the kit's _mm sections.
    """
    if process not in CORNERS:
        raise FinchError(f"no process corner {process!r} (known: {', '.join(CORNERS)})")
    res, cap = _setting(res, "res"), _setting(cap, "cap")
    combined = kit_root(kit) / "libs.tech/combined"
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{res or 'nom'}.spice",
             f"continuous/parameters_cap_{cap or 'nom'}.spice",
             *(f"continuous/models_{name}.spice" for name in MODEL_SOURCES),
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/res_{res or 'typical'}__cap_{cap or 'typical'}.spice",
             f"rescap/res_{res or 'typical'}__cap_{cap or 'typical'}__lin.spice"]
    missing = [name for name in files if not (combined / name).is_file()]
    if missing:
        raise FinchError(f"model file not found: {combined / missing[0]}")
    switches = [f"MC_MM_SWITCH={int(mismatch)}", *HEADER_PARAMETERS]
    return [f".param {each}" for each in switches] + [f".include {combined / name}" for name in files]


@dataclasses.dataclass(frozen=True)
class Mim:
    """sky130_fd_pr__cap_mim_m3_1 at one capacitor setting: C = area x (w + grow) x (l + grow) per unit."""
    setting: str
    area: float     # F per um2
    grow: float     # um added to each drawn side
    smallest: float  # um, the least side that the kit's layout generator draws
    largest: float   # um, the greatest side that the kit's layout generator draws

    def capacitance(self, side, count=1):
        return count * self.area * (side + self.grow) ** 2


MIM = "sky130_fd_pr__cap_mim_m3_1"
_CORNER_PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*"
                               r"([-+0-9.eE]+)\s*\}")


def _corner_parameters(path):
    """The parameters of a kit parameter file that are a value plus corner_factor times a shift, at factor 1."""
    found = {}
    for line in path.read_text().splitlines():
        match = _CORNER_PARAMETER.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2]) + float(match[3])
            except ValueError:
                pass
    return found


def mim(cap=None, kit=KIT):
    """The MIM capacitor at one capacitor setting, read from the kit's parameter file and its Magic generator."""
    cap = _setting(cap, "cap")
    root = kit_root(kit)
    path = root / f"libs.tech/combined/continuous/parameters_cap_{cap or 'nom'}.spice"
    if not path.is_file():
        raise FinchError(f"capacitor parameter file not found: {path}")
    values = _corner_parameters(path)
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        if name not in values:
            raise FinchError(f"{path}: no readable {name} entry (expected '.param {name} = {{A+corner_factor*B}}')")
    area, grow = values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6
    if not (1e-16 < area < 1e-13 and 0 <= grow < 1):
        raise FinchError(f"{path}: sw_cap_mim_ca {area:g} F/um2 or sw_cap_mim_dw {grow:g} um is out of range")
    smallest, largest = mim_sides(kit)
    return Mim(cap or "typical", area, grow, smallest, largest)


def mim_sides(kit=KIT):
    """The least and greatest side of one MIM unit that the kit's Magic generator draws, from its defaults."""
    path = kit_root(kit) / f"libs.tech/magic/{kit}.tcl"
    if not path.is_file():
        raise FinchError(f"Magic technology script not found: {path}")
    match = re.search(r"proc sky130::" + MIM + r"_defaults \{\} \{\s*return \{([^}]*)\}", path.read_text())
    if not match:
        raise FinchError(f"{path}: no {MIM}_defaults procedure")
    words = match[1].replace("\\", " ").split()
    entries = dict(zip(words[0::2], words[1::2]))
    try:
        sides = [float(entries[key]) for key in ("wmin", "lmin", "wmax", "lmax")]
    except (KeyError, ValueError):
        raise FinchError(f"{path}: {MIM}_defaults lacks a numeric wmin, lmin, wmax or lmax") from None
    return max(sides[0], sides[1]), min(sides[2], sides[3])


def mim_units(capacitance, mim, grid):
    """The fewest equal square units, none larger than the generator draws, that hold a capacitance.

    Returns the count and the side on the grid (um).
    """
    if not capacitance > 0:
        raise FinchError(f"compensation capacitance {capacitance!r} F is not positive")
    for count in range(1, 1001):
        side = round(round(((capacitance / (count * mim.area)) ** 0.5 - mim.grow) / grid) * grid, 3)
        if side <= mim.largest:
            if side < mim.smallest:
                raise FinchError(f"{capacitance * 1e12:g} pF needs a MIM side of {side:g} um, below the "
                                 f"generator's least {mim.smallest:g} um")
            return count, side
    raise FinchError(f"{capacitance * 1e12:g} pF needs more than 1000 MIM units")
