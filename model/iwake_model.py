# IWAKE output model

import json
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

CLOCK_MHZ = 2.0
STAGES = 3

# Currents at or below this are taken as no current when interpolated on a log scale.
FLOOR_UA = 1e-9


class TableError(ValueError):
    pass


def _array(data, key, where, ndim=1):
    try:
        values = np.asarray(data[key], dtype=float)
    except KeyError:
        raise TableError(f"{where} has no {key}") from None
    except (TypeError, ValueError):
        raise TableError(f"{where}: {key} is not a table of numbers") from None
    if values.ndim != ndim or values.size == 0:
        raise TableError(f"{where}: {key} is not a table of {ndim} dimension(s)")
    if not np.all(np.isfinite(values)):
        raise TableError(f"{where}: {key} holds a value that is not finite")
    return values


def _rising(values, key, where):
    if values.size < 2 or np.any(np.diff(values) <= 0):
        raise TableError(f"{where}: {key} must hold two or more values in rising order")


class Curve:
    """A block's current into or out of VOUT against VOUT, from a sweep."""

    def __init__(self, vout_v, current_ua, where="curve", logarithmic=False):
        self.vout_v = np.asarray(vout_v, dtype=float)
        self.current_ua = np.asarray(current_ua, dtype=float)
        _rising(self.vout_v, "vout_v", where)
        if self.current_ua.shape != self.vout_v.shape:
            raise TableError(f"{where}: vout_v and current_ua differ in length")
        if not np.all(np.isfinite(self.current_ua)):
            raise TableError(f"{where}: current_ua holds a value that is not finite")
        self.where = where
        self.logarithmic = logarithmic

    @classmethod
    def from_dict(cls, data, where, logarithmic=False):
        return cls(_array(data, "vout_v", where), _array(data, "current_ua", where), where, logarithmic)

    def __call__(self, vout_v):
        """Current at VOUT, in uA. A diode-like curve is interpolated in the log of its current."""
        vout_v = np.asarray(vout_v, dtype=float)
        if np.any(vout_v < self.vout_v[0] - 1e-9) or np.any(vout_v > self.vout_v[-1] + 1e-9):
            raise TableError(f"{self.where}: VOUT outside the swept {self.vout_v[0]:g} to {self.vout_v[-1]:g} V")
        if not self.logarithmic:
            return np.interp(vout_v, self.vout_v, self.current_ua)
        logs = np.log(np.maximum(self.current_ua, FLOOR_UA))
        return np.exp(np.interp(vout_v, self.vout_v, logs))


class PumpTable:
    """Pump current into a held VOUT, at VOUT held at fixed multiples of VIN.

    Each column is one multiple (ratio) of VIN, so that a column holds the stages in
    the same state at every VIN, and the current along a column follows the switches'
    conductance, which is exponential in VIN at the slow corner.
    """

    def __init__(self, vin_v, ratio, current_ua, where="pump table", ripple_mv=None, cout_pf=None):
        self.vin_v = np.asarray(vin_v, dtype=float)
        self.ratio = np.asarray(ratio, dtype=float)
        self.current_ua = np.asarray(current_ua, dtype=float)
        _rising(self.vin_v, "vin_v", where)
        _rising(self.ratio, "ratio", where)
        if self.ratio.size < 6:
            raise TableError(f"{where}: fewer than six held VOUT points")
        if self.current_ua.shape != (self.vin_v.size, self.ratio.size):
            raise TableError(f"{where}: current_ua is not one row of {self.ratio.size} for each of {self.vin_v.size} VIN")
        if not np.all(np.isfinite(self.current_ua)):
            raise TableError(f"{where}: current_ua holds a value that is not finite")
        self.where = where
        self.rows = [PchipInterpolator(self.ratio, row, extrapolate=False) for row in self.current_ua]
        self.ripple_mv, self.cout_pf = None, None
        if ripple_mv is not None:
            self.ripple_mv = np.asarray(ripple_mv, dtype=float)
            if self.ripple_mv.shape != self.current_ua.shape or not np.all(np.isfinite(self.ripple_mv)) or np.any(self.ripple_mv < 0):
                raise TableError(f"{where}: ripple_mv is not one positive value for each current")
            if cout_pf is None or not cout_pf > 0:
                raise TableError(f"{where}: a ripple table needs the output capacitance it was taken with")
            self.cout_pf = float(cout_pf)

    @classmethod
    def from_dict(cls, data, where="pump table"):
        ripple = _array(data, "ripple_mv", where, 2) if "ripple_mv" in data else None
        cout = data.get("cout_pf")
        if cout is not None and not isinstance(cout, (int, float)):
            raise TableError(f"{where}: cout_pf is not a number")
        return cls(_array(data, "vin_v", where), _array(data, "ratio", where), _array(data, "current_ua", where, 2), where, ripple, cout)

    def vout_range_v(self, vin_v):
        return self.ratio[0] * vin_v, self.ratio[-1] * vin_v

    def _row(self, index, ratio):
        return float(self.rows[index](ratio))

    def __call__(self, vin_v, vout_v):
        """Pump current into VOUT in uA, from the table.

        Along a row the current is interpolated in VOUT. Across the rows it is
        interpolated by PCHIP in the log of the current against VIN wherever every row
        delivers current, since at the slow corner the log of the current bends against
        VIN and a straight line between two rows falls short between them. Where a row
        delivers none, the current is interpolated linearly between the two nearest rows.
        """
        if not self.vin_v[0] - 1e-9 <= vin_v <= self.vin_v[-1] + 1e-9:
            raise TableError(f"{self.where}: VIN {vin_v:g} V outside the table's {self.vin_v[0]:g} to {self.vin_v[-1]:g} V")
        ratio = vout_v / vin_v
        if not self.ratio[0] - 1e-9 <= ratio <= self.ratio[-1] + 1e-9:
            raise TableError(f"{self.where}: VOUT {vout_v:g} V outside the table at VIN {vin_v:g} V")
        ratio = min(max(ratio, self.ratio[0]), self.ratio[-1])
        vin_v = min(max(vin_v, self.vin_v[0]), self.vin_v[-1])
        currents = np.array([self._row(index, ratio) for index in range(self.vin_v.size)])
        if np.all(currents > FLOOR_UA):
            # Between two rows PCHIP is the straight line.
            return float(np.exp(PchipInterpolator(self.vin_v, np.log(currents))(vin_v)))
        return float(np.interp(vin_v, self.vin_v, currents))

    def edge_charge_pc(self, vin_v, vout_v):
        """Charge that VOUT exchanges at each phase edge beyond the half period's delivery.

        It is what the table's ripple holds beyond the delivered charge: the flying
        capacitor that is leaving takes charge back from VOUT until its switch opens.
        """
        if self.ripple_mv is None:
            raise TableError(f"{self.where}: no ripple was tabulated")
        ratio = min(max(vout_v / vin_v, self.ratio[0]), self.ratio[-1])
        swing_pc = [np.interp(ratio, self.ratio, row) * 1e-3 * self.cout_pf for row in self.ripple_mv]
        edge = [swing - ripple_mv(max(np.interp(ratio, self.ratio, row), 0.0), 1.0) * 1e-3
                for swing, row in zip(swing_pc, self.current_ua)]
        return float(np.interp(vin_v, self.vin_v, edge))


class Macro:
    """What hangs on VOUT: the pump, the clamp, the READY detector and the discharge switch."""

    def __init__(self, pump, clamp, ready, discharge, where="model"):
        self.pump, self.clamp, self.ready, self.discharge = pump, clamp, ready, discharge
        self.where = where

    @classmethod
    def from_dict(cls, data, where="model"):
        try:
            return cls(
                PumpTable.from_dict(data["pump"], f"{where}: pump"),
                Curve.from_dict(data["clamp"], f"{where}: clamp", logarithmic=True),
                Curve.from_dict(data["ready"], f"{where}: ready"),
                Curve.from_dict(data["discharge"], f"{where}: discharge"),
                where,
            )
        except KeyError as error:
            raise TableError(f"{where} has no {error.args[0]} table") from None
        except TypeError:
            raise TableError(f"{where} is not a set of tables") from None

    def shunt_ua(self, vout_v):
        """Current that the macro's own blocks draw from VOUT."""
        return float(self.clamp(vout_v) + self.ready(vout_v) + self.discharge(vout_v))

    def net_ua(self, vin_v, vout_v, load):
        """Current left to charge the output capacitance, for a load in uA or a load curve."""
        drawn = load(vout_v) if callable(load) else load
        return self.pump(vin_v, vout_v) - float(drawn) - self.shunt_ua(vout_v)

    def start_load_ua(self, vin_v, vout_v, points=400):
        """Largest constant load with which a start-up from the table's bottom reaches vout_v.

        It is the least net current that the pump leaves over the output blocks on the
        way up, since the start-up stops wherever the load takes all of it.
        """
        bottom, top = self.pump.vout_range_v(vin_v)
        if not bottom < vout_v <= top:
            raise TableError(f"{self.where}: {vout_v:g} V is outside the table at VIN {vin_v:g} V")
        return float(min(self.net_ua(vin_v, vout, 0.0) for vout in np.linspace(bottom, vout_v, points)))

    def settle_v(self, vin_v, load, step_v=0.005):
        """VOUT where a start-up from 0 V stops: the first VOUT at which the net current reaches zero."""
        bottom, top = self.pump.vout_range_v(vin_v)
        grid = np.arange(bottom, top, step_v)
        grid = np.append(grid, top)
        net = [self.net_ua(vin_v, vout, load) for vout in grid]
        if net[0] <= 0:
            return float(bottom)
        for index in range(1, grid.size):
            if net[index] <= 0:
                return float(brentq(lambda vout: self.net_ua(vin_v, vout, load), grid[index - 1], grid[index], xtol=1e-5))
        raise TableError(f"{self.where}: the pump still delivers {net[-1]:.3g} uA at the table's top, {top:g} V, at VIN {vin_v:g} V")

    def ripple_mv(self, vin_v, load, cout_pf):
        """Peak-to-peak ripple at the settled VOUT: each half period's delivery and each edge's exchange."""
        vout = self.settle_v(vin_v, load)
        delivered = max(self.pump(vin_v, vout), 0.0)
        return ripple_mv(delivered, cout_pf, CLOCK_MHZ, self.pump.edge_charge_pc(vin_v, vout))


def ripple_mv(delivered_ua, cout_pf, clock_mhz=CLOCK_MHZ, edge_pc=0.0):
    """Ripple of a two-phase pump: each half period's charge, and any charge exchanged at the edges, into the output capacitance."""
    half_period_us = 0.5 / clock_mhz
    return (delivered_ua * half_period_us + edge_pc) / cout_pf * 1e3


def clamp_voltage_v(clamp, current_ua):
    """VOUT at which the clamp alone draws a given current."""
    low, high = clamp.vout_v[0], clamp.vout_v[-1]
    if not clamp(low) < current_ua < clamp(high):
        raise TableError(f"{clamp.where}: {current_ua:g} uA is not crossed within the sweep")
    return float(brentq(lambda vout: float(clamp(vout)) - current_ua, low, high, xtol=1e-5))


def worst_error_mv(model_v, transistor_v):
    """Largest distance between the model's VOUT and the transistors', in mV."""
    model_v = np.asarray(model_v, dtype=float)
    transistor_v = np.asarray(transistor_v, dtype=float)
    if model_v.shape != transistor_v.shape or model_v.size == 0:
        raise TableError("the model's and the transistors' VOUT do not pair up")
    if not (np.all(np.isfinite(model_v)) and np.all(np.isfinite(transistor_v))):
        raise TableError("a VOUT to compare is not finite")
    return float(np.max(np.abs(model_v - transistor_v)) * 1e3)


def load(path):
    """The model of one corner, from the parameters that its bench wrote."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError:
        raise TableError(f"{path} is not JSON") from None
    if not isinstance(data, dict):
        raise TableError(f"{path} is not a set of tables")
    return Macro.from_dict(data, str(path)), data
