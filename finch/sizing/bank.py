"""One device's gm/ID tables at every corner, stacked so that many operating points interpolate at once."""

import numpy as np

from finch import FinchError
from finch import tables
from finch.tables import crossing


class Bank:
    """log(ID) and the per-ID quantities of one device over (corner, L, VGS, VDS, VSB).

    Points are read at tabled lengths only, linear in VGS, VDS and VSB, which is the tables' own interpolation
    at a grid length. Every call takes arrays of corner indices, length indices and voltages.
    """

    def __init__(self, device, tables_in_order):
        if not tables_in_order:
            raise FinchError(f"{device.name}: no tables")
        first = tables_in_order[0]
        for table in tables_in_order[1:]:
            if any(a.shape != b.shape or not np.allclose(a, b) for a, b in zip(first.axes, table.axes)):
                raise FinchError(f"{device.name}: table {table.name} has other axes than {first.name}")
        self.device = device
        self.names = [table.name for table in tables_in_order]
        self.lengths, self.vgs, self.vds, self.vsb = first.axes
        self.log = np.ascontiguousarray(np.stack([np.log(table.data["ID"]) for table in tables_in_order]))
        # VGS last, so that a column at one (VDS, VSB) is one contiguous row
        self.rows = np.ascontiguousarray(self.log.transpose(0, 1, 3, 4, 2))
        # a diode reads VDS = VGS along the VGS axis, which starts below the VDS axis
        d, v, _ = self._axis(self.vds, self.vgs)
        g = np.arange(self.vgs.size)
        self.diode = np.ascontiguousarray(
            (self.log[:, :, g, d, :] * (1 - v)[:, None] + self.log[:, :, g, d + 1, :] * v[:, None]).transpose(0, 1, 3, 2))
        self._tables = tables_in_order
        self._per_id = {}

        # logic-width current, one row per (corner, logic length)
        self.logic_lengths = first.logic_lengths
        self.logic = None
        if device.logic_lengths:
            for table in tables_in_order:
                lengths = table.logic_lengths
                if lengths.shape != self.logic_lengths.shape or not np.allclose(lengths, self.logic_lengths):
                    raise FinchError(f"{device.name}: table {table.name} has other logic lengths than {first.name}")
            logs = np.stack([table.logic_log for table in tables_in_order])
            self.logic = np.ascontiguousarray(logs.reshape(-1, *logs.shape[2:]))

    def length_index(self, length):
        index = np.flatnonzero(np.abs(self.lengths - length) < tables.EDGE)
        if index.size != 1:
            raise FinchError(f"{self.device.name}: L = {length:g} um is not a tabled length")
        return int(index[0])

    def _quantity(self, name):
        if name == "ID":
            return self.log
        if name not in self._per_id:
            if name in tables.PER_ID:
                values = [table.data[name] / table.data["ID"] for table in self._tables]
            elif name in tables.DIRECT:
                values = [table.data[name] for table in self._tables]
            else:
                raise FinchError(f"no quantity {name!r} in the tables")
            self._per_id[name] = np.ascontiguousarray(np.stack(values))
        return self._per_id[name]

    @staticmethod
    def _axis(axis, value):
        """Lower grid index, weight and an inside flag, with the value clipped to the axis."""
        value = np.asarray(value, dtype=float)
        first, last = axis[0], axis[-1]
        inside = (value >= first - tables.EDGE) & (value <= last + tables.EDGE)
        clipped = np.minimum(np.maximum(value, first), last)
        index = np.minimum(np.maximum(np.searchsorted(axis, clipped, side="right") - 1, 0), axis.size - 2)
        low = axis[index]
        weight = (clipped - low) / (axis[index + 1] - low)
        return index, weight, inside

    def _interpolate(self, data, corner, length, vgs, vds, vsb):
        corner, length, vgs, vds, vsb = np.broadcast_arrays(corner, length, vgs, vds, vsb)
        g, u, inside_g = self._axis(self.vgs, vgs)
        d, v, inside_d = self._axis(self.vds, vds)
        s, w, inside_s = self._axis(self.vsb, vsb)
        # one flat index and the seven neighbours by their strides
        shape = data.shape
        strides = np.cumprod((1,) + shape[:0:-1])[::-1]
        base = (corner * strides[0] + length * strides[1] + g * strides[2] + d * strides[3] + s * strides[4])
        flat = data.reshape(-1)
        at_s = flat[base] * (1 - w) + flat[base + strides[4]] * w
        at_ds = flat[base + strides[3]] * (1 - w) + flat[base + strides[3] + strides[4]] * w
        at_g = at_s * (1 - v) + at_ds * v
        base = base + strides[2]
        at_s = flat[base] * (1 - w) + flat[base + strides[4]] * w
        at_ds = flat[base + strides[3]] * (1 - w) + flat[base + strides[3] + strides[4]] * w
        return at_g * (1 - u) + (at_s * (1 - v) + at_ds * v) * u, inside_g & inside_d & inside_s

    def log_current(self, corner, length, vgs, vds, vsb):
        """log(ID) of one finger and a flag that the point lies inside the table."""
        return self._interpolate(self.log, corner, length, vgs, vds, vsb)

    def current(self, corner, length, vgs, vds, vsb):
        """ID of one finger; outside the table the nearest edge value, with the inside flag."""
        log, inside = self.log_current(corner, length, vgs, vds, vsb)
        return np.exp(log), inside

    def quantity(self, name, corner, length, vgs, vds, vsb):
        """A table quantity of one finger, as the look-up gives it, with the inside flag."""
        name = name.upper()
        values, inside = self._interpolate(self._quantity(name), corner, length, vgs, vds, vsb)
        if name == "ID":
            values = np.exp(values)
        elif name in tables.PER_ID:
            values = values * np.exp(self.log_current(corner, length, vgs, vds, vsb)[0])
        return values, inside

    def column(self, corner, length, vds, vsb):
        """log(ID) over the VGS axis at each point's VDS and VSB; rows are points. VDS of None makes a diode."""
        if vds is None:
            corner, length, vsb = np.broadcast_arrays(corner, length, vsb)
        else:
            corner, length, vds, vsb = np.broadcast_arrays(corner, length, vds, vsb)
        s, w, inside = self._axis(self.vsb, vsb)
        w = w[..., None]
        if vds is None:
            return self.diode[corner, length, s] * (1 - w) + self.diode[corner, length, s + 1] * w, inside
        d, v, inside_d = self._axis(self.vds, vds)
        v = v[..., None]
        rows = self.rows
        total = ((rows[corner, length, d, s] * (1 - w) + rows[corner, length, d, s + 1] * w) * (1 - v)
                 + (rows[corner, length, d + 1, s] * (1 - w) + rows[corner, length, d + 1, s + 1] * w) * v)
        return total, inside & inside_d

    def logic_current(self, corner, length, vgs, vds):
        """Drain current of one logic-width device at VSB = 0, at a tabled logic length in um.

        Below the VGS axis it follows the subthreshold slope of the first two grid steps, and below the VDS
        axis it falls linearly to zero at VDS = 0, as Table.logic_current reads it.
        """
        if self.logic is None:
            raise FinchError(f"{self.device.name}: no logic-width data")
        corner = np.asarray(corner)
        last = len(self.names) - 1
        if not np.issubdtype(corner.dtype, np.integer) or (corner.size and (corner.min() < 0 or corner.max() > last)):
            raise FinchError(f"{self.device.name}: corner indices must be integers from 0 to {last}")
        index = tables.logic_index(self.device.name, self.logic_lengths, length)
        row = corner * self.logic_lengths.size + index
        return tables.logic_interpolate(self.device.name, self.logic, row, self.vgs, self.vds, vgs, vds)

    def diode_floor(self):
        """The least VGS of a diode column, where VDS = VGS enters the VDS axis."""
        return float(self.vds[0])

    def gate(self, corner, length, current, vds, vsb):
        """VGS at a current per finger from the first crossing up the VGS axis, NaN outside the table.

        The first crossing from below is taken, because the gmin floor leaves the lowest currents flat.
        For a diode (VDS of None) the VGS axis starts where VDS = VGS enters the table.
        """
        if vds is None:
            corner, length, current, vsb = np.broadcast_arrays(corner, length, current, vsb)
        else:
            corner, length, current, vds, vsb = np.broadcast_arrays(corner, length, current, vds, vsb)
        column, inside = self.column(corner, length, vds, vsb)
        return crossing(self.vgs, column, np.log(np.maximum(current, 1e-300)), inside,
                        start=self.diode_floor() if vds is None else None)
