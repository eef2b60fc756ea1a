"""The designs file and the corners of the specification."""

import dataclasses
import math
import pathlib
import tomllib

from finch import FinchError
from finch import pdk


# finger counts of a regulating amplifier, each at the length of its slice counterpart
REGULATOR_PARTS = ("tail", "fold", "pcascode", "ncascode", "mirror", "second", "second_load")


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: int
    # resistor and capacitor settings, "low" or "high"; None is typical
    res: str | None = None
    cap: str | None = None


def _read_toml(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FinchError(f"{what} not found: {path}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise FinchError(f"{what} {path} is not valid TOML ({str(error).splitlines()[0]})") from None


def corners(limits_path):
    """The sign-off corners of a locked limits file, each of which must have tables."""
    limits = _read_toml(limits_path, "limits file")
    entries = limits.get("corner")
    if not isinstance(entries, list) or not entries:
        raise FinchError(f"limits file {limits_path} lists no [[corner]]")
    found = []
    for entry in entries:
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), int(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise FinchError(f"limits file {limits_path}: a [[corner]] lacks name, process, vdd or temp") from None
        pdk.check_corner(corner.process, corner.temp)
        for key in ("res", "cap"):
            if key in entry and entry[key] not in pdk.RESCAP:
                raise FinchError(f"limits file {limits_path}: corner {corner.name} sets {key} to {entry[key]!r}, "
                                 f"not one of {', '.join(pdk.RESCAP)}")
        found.append(dataclasses.replace(corner, res=entry.get("res"), cap=entry.get("cap")))
    return found


def spec_max(limits_path, name):
    """The greatest value that a [[spec]] row of a limits file allows."""
    limits = _read_toml(limits_path, "limits file")
    for entry in limits.get("spec", []):
        if isinstance(entry, dict) and entry.get("name") == name:
            value = entry.get("max")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise FinchError(f"limits file {limits_path}: spec {name} has no numeric max")
            return float(value)
    raise FinchError(f"limits file {limits_path} has no spec row {name}")


class Design:
    """Design choices with every key checked, so that a bad file fails before any sizing."""

    def __init__(self, path):
        self.path = pathlib.Path(path)
        self.data = _read_toml(self.path, "designs file")
        self.limits = self._text("limits")
        self.pfet = self._device("devices.pfet", "devices.pfet_finger_um")
        self.nfet = self._device("devices.nfet", "devices.nfet_finger_um")
        if self.pfet.polarity != "p" or self.nfet.polarity != "n":
            raise FinchError(f"{self.path}: devices.pfet must be a pfet and devices.nfet an nfet")
        self.native = None
        if "native" in self.data.get("devices", {}):
            self.native = self._device("devices.native", "devices.native_finger_um")
            if self.native.polarity != "n":
                raise FinchError(f"{self.path}: devices.native must be an nfet")

        self.units = self._integer("output.units", 1, 100)
        self.drive_corner = self._text("output.drive_corner")
        self.idle_corner = self._text("output.idle_corner")
        self.first_cut = (self._integer("output.first_cut.mp_fingers_per_unit", 1, 64),
                          self._lengths("output.first_cut.mp_length_um", self.pfet, single=True),
                          self._integer("output.first_cut.mn_fingers_per_unit", 1, 64),
                          self._lengths("output.first_cut.mn_length_um", self.nfet, single=True))
        self.drive = self._number("output.drive_ua", 1, 10000) * 1e-6
        self.mp_vsd_drive = self._number("output.mp_vsd_drive_v", 0.05, 1.0)
        self.mn_vds_drive = self._number("output.mn_vds_drive_v", 0.05, 1.0)
        self.idle_vgs_min = self._number("output.idle_vgs_min_v", 0.0, 1.0)
        self.offset_vds = self._number("output.offset_vds_v", 0.05, 1.5)
        self.offset_current = self._number("output.offset_current_na", 1, 1e6) * 1e-9
        self.mp_lengths = self._lengths("output.mp_lengths_um", self.pfet)
        self.mp_fingers = self._integers("output.mp_fingers_per_unit", 1, 64)
        self.mn_lengths = self._lengths("output.mn_lengths_um", self.nfet)
        self.mn_fingers = self._integers("output.mn_fingers_per_unit", 1, 64)
        self.quiescent_step = self._number("output.quiescent_step_ua", 0.001, 1) * 1e-6

        self.slices = self._integer("control.slices", 1, 64)
        self.pair_current = self._number("control.pair_current_ua", 0.001, 100) * 1e-6
        self.control_length = self._lengths("control.length_um", self.pfet, single=True)
        self._lengths("control.length_um", self.nfet, single=True)
        self.mcp_fingers = self._integer("control.mcp_fingers_per_slice", 1, 64)
        self.mcn_fingers = self._integer("control.mcn_fingers_per_slice", 1, 64)
        self.stack_fingers = self._integer("control.stack_fingers", 1, 64)
        self.control_vds = self._number("control.vds_v", 0.05, 1.5)
        self.idle_minima = self._minima("control.idle_minimum")
        self.fault_factor = self._number("control.fault_width_factor", 1, 100)

        self.slice = self._slice() if "slice" in self.data else None
        self.bias = self._bias() if "bias" in self.data else None
        if (self.slice is None) != (self.bias is None):
            raise FinchError(f"{self.path}: [slice] and [bias] go together")
        self.loop = self._loop() if "loop" in self.data else None
        if self.loop is not None and self.slice is None:
            raise FinchError(f"{self.path}: [loop] needs [slice] and [bias]")

        self.replica = self._replica() if "replica" in self.data else None
        if self.replica is not None and self.loop is None:
            raise FinchError(f"{self.path}: [replica] needs [loop]")

        self.budget = {name: self._pair(f"budget.{name}")
                       for name in ("slices", "regulating_amplifiers", "bias", "logic")}
        self.limit = self._number("budget.limit_ua", 0.1, 1000) * 1e-6
        self.tt_target = self._number("budget.tt_target_ua", 0.1, 1000) * 1e-6
        self.fault_minimum = self._number("budget.fault_minimum_ua", 0.1, 1000) * 1e-6

    def devices(self):
        return tuple(device for device in (self.pfet, self.nfet, self.native) if device is not None)

    def _slice(self):
        """The [slice] section: currents in A, lengths in um, finger counts, and the slice requirements."""
        if self.native is None:
            raise FinchError(f"{self.path}: [slice] needs devices.native")
        pfet, nfet, native = self.pfet, self.nfet, self.native
        found = {"tail": self._number("slice.tail_ua", 0.001, 100) * 1e-6,
                 "reference": self._number("slice.reference_na", 1, 10000) * 1e-9,
                 "switch_bias": self._number("slice.switch_bias_na", 1, 10000) * 1e-9,
                 "pcascode_bias": self._number("slice.pcascode_bias_na", 1, 10000) * 1e-9,
                 "ncascode_bias": self._number("slice.ncascode_bias_na", 1, 10000) * 1e-9,
                 "native_lengths": self._lengths("slice.native_lengths_um", native),
                 "native_fingers": self._integers("slice.native_fingers", 1, 64),
                 "upper_lengths": self._lengths("slice.upper_lengths_um", nfet),
                 "upper_fingers": self._integers("slice.upper_fingers", 1, 64),
                 "switch_lengths": self._lengths("slice.switch_bias_lengths_um", nfet),
                 "margin": self._number("slice.margin_v", 0.0, 0.5),
                 "gm_ratio": self._number("slice.gm_ratio", 1.0, 10.0),
                 "leakage_share": self._number("slice.leakage_share", 0.0, 1.0),
                 "window_points": self._integer("slice.window_points", 3, 200)}
        for name, device in (("tail", nfet), ("tail_reference", nfet), ("fold", pfet), ("fold_reference", pfet),
                             ("pcascode", pfet), ("ncascode", nfet), ("mirror", nfet), ("series", pfet),
                             ("pcascode_bias", pfet), ("ncascode_bias", nfet)):
            found[f"{name}_length"] = self._lengths(f"slice.{name}.length_um", device, single=True)
            found[f"{name}_fingers"] = self._integer(f"slice.{name}.fingers", 1, 64)
        for name, paired in (("tail", "tail_reference"), ("fold", "fold_reference")):
            if found[f"{name}_length"] != found[f"{paired}_length"]:
                raise FinchError(f"{self.path}: slice.{name} and slice.{paired} must have one length")
        return found

    def _loop(self):
        """The [loop] section: analysis frequencies, requirements, compensation candidates and the loads."""
        found = {"start_decade": self._number("loop.start_decade", -2, 6),
                 "stop_decade": self._number("loop.stop_decade", 2, 10),
                 "points_per_decade": self._integer("loop.points_per_decade", 2, 100),
                 "window": self._number("loop.window_v", 0.01, 1.5),
                 "pad": self._number("loop.pad_pf", 0, 1000) * 1e-12,
                 "rejection_hz": self._number("loop.rejection_hz", 1, 1e7),
                 "phase_margin": self._number("loop.phase_margin_deg", 0, 180),
                 "model_excess": self._number("loop.model_margin_excess_deg", 0, 30),
                 "rejection": self._number("loop.rejection_db", 0, 200)}
        if found["stop_decade"] <= found["start_decade"] + 1:
            raise FinchError(f"{self.path}: loop.stop_decade must lie a decade or more above loop.start_decade")
        values = self._value("loop.compensation_pf")
        if not isinstance(values, list) or not values:
            raise FinchError(f"{self.path}: loop.compensation_pf must be a non-empty list")
        found["compensation"] = tuple(self._number("loop.compensation_pf", 0.01, 100, value) * 1e-12
                                      for value in values)
        corners = self._value("loop.proof_corners")
        if not isinstance(corners, list) or not corners or not all(isinstance(each, str) for each in corners):
            raise FinchError(f"{self.path}: loop.proof_corners must list corner names")
        found["proof_corners"] = tuple(corners)
        lengths = self._value("loop.cut_switch_length_um")
        if not isinstance(lengths, list) or len(lengths) != 2:
            raise FinchError(f"{self.path}: loop.cut_switch_length_um must give (P, N)")
        found["cut_switch_length"] = (
            self._lengths("loop.cut_switch_length_um", self.pfet, single=True, value=lengths[0]),
            self._lengths("loop.cut_switch_length_um", self.nfet, single=True, value=lengths[1]))
        loads = self.data["loop"].get("load")
        if not isinstance(loads, list) or not loads:
            raise FinchError(f"{self.path}: [loop] lists no [[loop.load]]")
        found["loads"] = []
        for entry in loads:
            if not isinstance(entry, dict):
                raise FinchError(f"{self.path}: a [[loop.load]] is not a table")
            name = entry.get("name")
            if not isinstance(name, str) or not name:
                raise FinchError(f"{self.path}: a [[loop.load]] lacks its name")
            series = self._number(f"loop.load {name} series_ohm", 0, 1e9, entry.get("series_ohm"))
            shunt = self._number(f"loop.load {name} shunt_ohm", 0, 1e9, entry.get("shunt_ohm"))
            capacitance = self._number(f"loop.load {name} capacitance_nf", 0, 1e6, entry.get("capacitance_nf"))
            if series + shunt <= 0:
                raise FinchError(f"{self.path}: loop.load {name} has no resistance")
            if capacitance > 0 and (series <= 0 or shunt <= 0):
                raise FinchError(f"{self.path}: loop.load {name} puts its capacitance across shunt_ohm, so both "
                                 "resistances must be given")
            found["loads"].append((name, series, shunt, capacitance * 1e-9))
        if len({load[0] for load in found["loads"]}) != len(found["loads"]):
            raise FinchError(f"{self.path}: two [[loop.load]] share a name")
        return found

    def _replica(self):
        """The [replica] section: currents in A, voltages in V, device choices and the requirements."""
        pfet, nfet, native = self.pfet, self.nfet, self.native
        found = {"iout": self._number("replica.iout_v", 0.1, 1.5),
                 "edge": self._number("replica.edge_v", 0.05, 0.75),
                 "cascode_margin": self._number("replica.cascode_margin_v", 0.0, 0.5),
                 "unit_margin": self._number("replica.unit_margin_v", 0.0, 0.5),
                 "offset": self._number("replica.offset_uv", 1, 1e5) * 1e-6,
                 "phase_margin": self._number("replica.phase_margin_deg", 0, 180),
                 "gain_margin": self._number("replica.gain_margin_db", 0, 100),
                 "wiring": self._number("replica.drain_wiring_ff", 0, 1e4) * 1e-15,
                 "input_p_lengths": self._lengths("replica.input_p_lengths_um", nfet),
                 "input_n_lengths": self._lengths("replica.input_n_lengths_um", native),
                 "input_fingers": self._integers("replica.input_fingers", 1, 64),
                 "pull_length": self._number("replica.cut_pull_length_um", 0.15, 100),
                 "pull_stack": self._integers("replica.cut_pull_stack", 1, 4),
                 "cut_error": self._number("replica.cut_error_pct", 0.0, 100),
                 "charge": self._number("replica.charge_na", 0.1, 1e5) * 1e-9,
                 "compensation": tuple(sorted(value * 1e-12 for value in self._numbers("replica.compensation_pf",
                                                                                       0.01, 100))),
                 "mismatch": tuple(value * 1e-9 for value in self._numbers("replica.mismatch_na", 0.1, 1e6))}
        for ratio in (1, 10):
            found[f"ratio_{ratio}"] = tuple(value * 1e-9 for value in self._numbers(f"replica.ratio_{ratio}_na", 0.1,
                                                                                    1e6))
        served = found["ratio_1"] + found["ratio_10"]
        for value in found["mismatch"]:
            if not any(abs(value / each - 1) < 1e-6 for each in served):
                raise FinchError(f"{self.path}: replica.mismatch_na = {value * 1e9:g} is a current that neither ratio "
                                 "serves")
        if self.units != 10:
            raise FinchError(f"{self.path}: [replica] copies 10:1 with one of output.units, which must then be 10")
        for device in (pfet, nfet):
            if not any(abs(found["pull_length"] - each) < 1e-9 for each in device.logic_lengths):
                raise FinchError(f"{self.path}: replica.cut_pull_length_um = {found['pull_length']:g} um is not a "
                                 f"logic length of {device.name} ({', '.join(f'{each:g}' for each in device.logic_lengths)})")
        for name, device in (("shift_p", pfet), ("shift_n", nfet)):
            found[name] = (self._lengths(f"replica.{name}.lengths_um", device),
                           self._integers(f"replica.{name}.fingers", 1, 256))
        for name, device in (("cascode_p", pfet), ("cascode_n", nfet), ("steering_p", pfet),
                             ("steering_n", nfet)):
            found[name] = (self._lengths(f"replica.{name}.length_um", device, single=True),
                           self._integer(f"replica.{name}.fingers", 1, 64))
        variants = self._value("replica.regulator")
        if not isinstance(variants, list) or not variants:
            raise FinchError(f"{self.path}: replica.regulator must list the finger counts of at least one amplifier")
        found["regulator"] = []
        for variant in variants:
            if not isinstance(variant, dict) or set(variant) != set(REGULATOR_PARTS):
                raise FinchError(f"{self.path}: each replica.regulator entry must give exactly "
                                 + ", ".join(REGULATOR_PARTS))
            found["regulator"].append({part: self._integer(f"replica.regulator {part}", 1, 64, variant[part])
                                       for part in REGULATOR_PARTS})
        corners = self._value("replica.proof_corners")
        if not isinstance(corners, list) or not corners or not all(isinstance(each, str) and each for each in corners):
            raise FinchError(f"{self.path}: replica.proof_corners must list corner names")
        found["proof_corners"] = tuple(corners)
        found["mismatch_corner"] = self._text("replica.mismatch_corner")
        return found

    def _bias(self):
        """The [bias] section: IBIAS, the unit lengths of the two masters and the shift-device gate branches."""
        found = {"ibias": self._number("bias.ibias_na", 1, 10000) * 1e-9,
                 "n_length": self._lengths("bias.n_length_um", self.nfet, single=True),
                 "p_length": self._lengths("bias.p_length_um", self.pfet, single=True),
                 "master_fingers_max": self._integer("bias.master_fingers_max", 1, 64),
                 "stack_error": self._number("bias.stack_error", 1e-4, 1.0),
                 "branch_error": self._number("bias.branch_error", 1e-4, 1.0),
                 "shift_error": self._number("bias.shift_error", 1e-4, 1.0)}
        shift = self._value("bias.shift_na")
        if not isinstance(shift, list) or len(shift) != 2:
            raise FinchError(f"{self.path}: bias.shift_na must give (P, N)")
        found["shift"] = tuple(self._number("bias.shift_na", 1, 10000, value) * 1e-9 for value in shift)
        chains = []
        for key, devices in (("bias.shift_p_chain_um", (self.pfet, self.nfet)),
                             ("bias.shift_n_chain_um", (self.nfet, self.nfet))):
            lengths = self._value(key)
            if not isinstance(lengths, list) or len(lengths) != 2:
                raise FinchError(f"{self.path}: {key} must give the lengths of its two diodes")
            chains.append(tuple(self._lengths(key, device, single=True, value=value)
                                for device, value in zip(devices, lengths)))
        found["shift_chain"] = tuple(chains)
        return found

    def _value(self, key):
        node = self.data
        for part in key.split("."):
            if not isinstance(node, dict) or part not in node:
                raise FinchError(f"{self.path}: {key} is missing")
            node = node[part]
        return node

    def _text(self, key):
        value = self._value(key)
        if not isinstance(value, str) or not value:
            raise FinchError(f"{self.path}: {key} must be a non-empty string")
        return value

    def _number(self, key, least, greatest, value=None):
        value = self._value(key) if value is None else value
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FinchError(f"{self.path}: {key} must be a number")
        if not least <= value <= greatest:
            raise FinchError(f"{self.path}: {key} = {value:g} is outside {least:g} to {greatest:g}")
        return float(value)

    def _integer(self, key, least, greatest, value=None):
        value = self._value(key) if value is None else value
        if isinstance(value, bool) or not isinstance(value, int):
            raise FinchError(f"{self.path}: {key} must be an integer")
        if not least <= value <= greatest:
            raise FinchError(f"{self.path}: {key} = {value} is outside {least} to {greatest}")
        return value

    def _integers(self, key, least, greatest):
        values = self._value(key)
        if not isinstance(values, list) or not values:
            raise FinchError(f"{self.path}: {key} must be a non-empty list")
        return tuple(self._integer(key, least, greatest, value) for value in values)

    def _numbers(self, key, least, greatest):
        values = self._value(key)
        if not isinstance(values, list) or not values:
            raise FinchError(f"{self.path}: {key} must be a non-empty list")
        return tuple(self._number(key, least, greatest, value) for value in values)

    def _pair(self, key):
        values = self._value(key)
        if not isinstance(values, list) or len(values) != 2:
            raise FinchError(f"{self.path}: {key} must list the current at ratio 1 and ratio 10")
        return tuple(self._number(key, 0, 1000, value) * 1e-6 for value in values)

    def _device(self, name_key, width_key):
        device = pdk.device(self._text(name_key))
        width = self._number(width_key, 0.1, 100)
        if abs(width - device.finger_width) > 1e-9:
            raise FinchError(f"{self.path}: {width_key} = {width:g} um, but {device.name} is tabled at "
                             f"{device.finger_width:g} um fingers only")
        return device

    def _lengths(self, key, device, single=False, value=None):
        values = self._value(key) if value is None else value
        values = [values] if single else values
        if not isinstance(values, list) or not values:
            raise FinchError(f"{self.path}: {key} must be a non-empty list")
        lengths = []
        for value in values:
            length = self._number(key, 0.01, 100, value)
            if not any(abs(length - tabled) < 1e-9 for tabled in device.lengths):
                tabled = ", ".join(f"{item:g}" for item in device.lengths)
                raise FinchError(f"{self.path}: {key} = {length:g} um is not a tabled length of {device.name} "
                                 f"({tabled})")
            lengths.append(length)
        return lengths[0] if single else tuple(lengths)

    def _minima(self, key):
        values = self._value(key)
        if not isinstance(values, list) or not values:
            raise FinchError(f"{self.path}: {key} must be a non-empty list of (P, N) fractions")
        minima = []
        for value in values:
            if not isinstance(value, list) or len(value) != 2:
                raise FinchError(f"{self.path}: {key} must hold pairs of fractions (P, N)")
            minima.append(tuple(self._number(key, 0.01, 0.99, fraction) for fraction in value))
        return tuple(minima)
