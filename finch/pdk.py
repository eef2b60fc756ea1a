"""Process kit and the devices that FINCH sizes."""

import dataclasses
import os
import pathlib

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
