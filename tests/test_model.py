# Tests of the Python model

import json
import math
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))

import iwake_model  # noqa: E402
from iwake_model import Curve, Macro, PumpTable, TableError  # noqa: E402

RATIOS = [0.0, 0.4, 1.2, 2.0, 2.6, 2.9, 3.1, 3.3, 3.5, 3.7, 3.9]
SWEEP = np.round(np.arange(0.0, 2.001, 0.01), 4)


def linear_pump(vin_values, resistance_mohm):
    """An ideal four-times pump behind a resistance: I = (4 VIN - VOUT) / R."""
    rows = [[(4 * vin - ratio * vin) / resistance_mohm for ratio in RATIOS] for vin in vin_values]
    return PumpTable(vin_values, RATIOS, rows)


def flat(value=0.0):
    return Curve(SWEEP, np.full(SWEEP.size, value))


def clamp_exponential(saturation_ua=1e-6, slope_v=0.1):
    return Curve(SWEEP, saturation_ua * np.exp(SWEEP / slope_v), logarithmic=True)


def quiet_macro(pump, ready=None):
    return Macro(pump, clamp_exponential(1e-12, 0.1), ready or flat(), flat())


def test_balance_of_a_linear_pump_is_four_vin_less_the_drop():
    print("settling an ideal pump behind 0.2 Mohm at 1 and 2 uA")
    macro = quiet_macro(linear_pump([0.35, 0.5], 0.2))
    assert macro.settle_v(0.35, 1.0) == pytest.approx(1.2, abs=1e-4)
    assert macro.settle_v(0.35, 2.0) == pytest.approx(1.0, abs=1e-4)
    assert macro.settle_v(0.5, 1.0) == pytest.approx(1.8, abs=1e-4)


def test_balance_counts_the_shunt_currents():
    print("a READY current of 0.5 uA adds to a 1 uA load")
    macro = quiet_macro(linear_pump([0.35, 0.5], 0.2), ready=flat(0.5))
    assert macro.settle_v(0.35, 1.0) == pytest.approx(1.1, abs=1e-4)


def test_balance_takes_a_load_curve():
    print("a load that grows with VOUT, 1 uA per volt")
    macro = quiet_macro(linear_pump([0.35, 0.5], 0.2))
    # (1.4 - V) / 0.2 = V gives V = 1.4 / 1.2
    assert macro.settle_v(0.35, lambda vout: vout) == pytest.approx(1.4 / 1.2, abs=1e-4)


def test_start_up_stops_at_the_first_balance_from_below():
    print("a READY current bump between 0.8 and 0.9 V holds VOUT at 0.8 V")
    bump = np.where((SWEEP >= 0.8) & (SWEEP <= 0.9), 10.0, 0.0)
    macro = quiet_macro(linear_pump([0.35, 0.5], 0.2), ready=Curve(SWEEP, bump))
    assert 0.79 < macro.settle_v(0.35, 1.0) <= 0.8


def test_a_pump_short_of_the_load_leaves_vout_at_the_table_bottom():
    print("a pump of 0.5 uA at most under a 1 uA load")
    macro = quiet_macro(linear_pump([0.35, 0.5], 3.0))
    assert macro.settle_v(0.35, 1.0) == 0.0


def test_log_interpolation_in_vin_follows_an_exponential():
    print("switch conductance growing by e for each 37 mV of VIN")
    vins = [0.35, 0.42, 0.5]

    def exact(vin, ratio):
        return 0.01 * math.exp(vin / 0.037) * (3.95 - ratio)

    pump = PumpTable(vins, RATIOS, [[exact(vin, ratio) for ratio in RATIOS] for vin in vins])
    for vin in (0.36, 0.38, 0.41, 0.47):
        assert pump(vin, 2.0 * vin) == pytest.approx(exact(vin, 2.0), rel=1e-6)
    # a linear interpolation would miss by far more than this at 0.38 V
    linear = exact(0.35, 2.0) + (exact(0.42, 2.0) - exact(0.35, 2.0)) * 3 / 7
    assert abs(linear / exact(0.38, 2.0) - 1) > 0.2


def test_log_interpolation_in_vin_follows_a_bending_log():
    print("log of the current bending against VIN, as at the slow corner: a straight line between rows falls short")
    vins = [0.35, 0.40, 0.45, 0.50]

    def exact(vin, ratio):
        return math.exp(1.2 - 400 * (0.5 - vin) ** 2) * (3.95 - ratio)

    pump = PumpTable(vins, RATIOS, [[exact(vin, ratio) for ratio in RATIOS] for vin in vins])
    straight = math.exp(math.log(exact(0.35, 2.0)) + 0.6 * (math.log(exact(0.40, 2.0)) - math.log(exact(0.35, 2.0))))
    missed = abs(straight / exact(0.38, 2.0) - 1)
    assert missed > 0.1
    assert abs(pump(0.38, 2.0 * 0.38) / exact(0.38, 2.0) - 1) < missed / 2


def test_interpolation_in_vin_is_linear_where_a_row_delivers_nothing():
    pump = PumpTable([0.35, 0.42, 0.5], RATIOS, [[-1.0] * len(RATIOS), [1.0] * len(RATIOS), [3.0] * len(RATIOS)])
    assert pump(0.385, 0.385 * 2.0) == pytest.approx(0.0, abs=1e-9)
    assert pump(0.46, 0.46 * 2.0) == pytest.approx(2.0, rel=1e-9)


def test_start_load_is_the_least_net_current_on_the_way_up():
    macro = quiet_macro(linear_pump([0.35, 0.5], 0.2))
    # I = (4 VIN - VOUT) / 0.2 falls with VOUT, so the least is at the target
    assert macro.start_load_ua(0.35, 0.75) == pytest.approx((1.4 - 0.75) / 0.2, rel=1e-3)
    dip = Curve(SWEEP, np.where((SWEEP > 0.3) & (SWEEP < 0.5), 2.0, 0.0))
    assert quiet_macro(linear_pump([0.35, 0.5], 0.2), ready=dip).start_load_ua(0.35, 0.75) == pytest.approx((1.4 - 0.49) / 0.2 - 2.0, rel=0.01)
    with pytest.raises(TableError):
        macro.start_load_ua(0.35, 1.5)


def test_table_refuses_vin_or_vout_outside_it():
    pump = linear_pump([0.35, 0.5], 0.2)
    with pytest.raises(TableError):
        pump(0.3, 1.0)
    with pytest.raises(TableError):
        pump(0.35, 1.5)


def test_clamp_is_crossed_at_its_known_voltage():
    print("an exponential clamp of 1e-6 uA and 0.1 V per e reaches 1 uA at 1.3816 V")
    clamp = clamp_exponential()
    assert iwake_model.clamp_voltage_v(clamp, 1.0) == pytest.approx(0.1 * math.log(1e6), abs=1e-3)
    assert iwake_model.clamp_voltage_v(clamp, 2.0) == pytest.approx(0.1 * math.log(2e6), abs=1e-3)
    with pytest.raises(TableError):
        iwake_model.clamp_voltage_v(clamp, 1e9)


def test_clamp_holds_vout_of_an_unloaded_pump():
    print("an ideal pump at VIN 0.5 V, with a clamp at 1 uA for 1.3816 V")
    macro = Macro(linear_pump([0.35, 0.5], 0.2), clamp_exponential(), flat(), flat())
    vout = macro.settle_v(0.5, 0.0)
    assert (2.0 - vout) / 0.2 == pytest.approx(float(macro.clamp(vout)), rel=1e-3)
    assert 1.3 < vout < 1.5


def test_ripple_of_a_half_period_charge():
    print("1 uA at 2 MHz into 20 pF")
    assert iwake_model.ripple_mv(1.0, 20.0, 2.0) == pytest.approx(12.5)
    assert iwake_model.ripple_mv(2.0, 20.0, 2.0) == pytest.approx(25.0)
    assert iwake_model.ripple_mv(1.0, 20.0, 4.0) == pytest.approx(6.25)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_in_both_orders(order):
    model = [1.00, 1.20, 0.90][::order]
    transistors = [1.01, 1.25, 0.88][::order]
    assert iwake_model.worst_error_mv(model, transistors) == pytest.approx(50.0)
    assert iwake_model.worst_error_mv(transistors, model) == pytest.approx(50.0)


def test_worst_error_refuses_unpaired_or_missing_values():
    with pytest.raises(TableError):
        iwake_model.worst_error_mv([1.0], [1.0, 1.1])
    with pytest.raises(TableError):
        iwake_model.worst_error_mv([1.0, float("nan")], [1.0, 1.1])
    with pytest.raises(TableError):
        iwake_model.worst_error_mv([], [])


def good_parameters():
    pump = linear_pump([0.35, 0.5], 0.2)
    curve = {"vout_v": SWEEP.tolist(), "current_ua": np.zeros(SWEEP.size).tolist()}
    return {
        "pump": {"vin_v": pump.vin_v.tolist(), "ratio": RATIOS, "current_ua": pump.current_ua.tolist()},
        "clamp": dict(curve), "ready": dict(curve), "discharge": dict(curve),
    }


def test_parameters_read_back(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(good_parameters()))
    macro, _ = iwake_model.load(path)
    assert macro.settle_v(0.35, 1.0) == pytest.approx(1.2, abs=1e-4)


@pytest.mark.parametrize("damage", ["no pump", "no clamp", "nan", "short row", "five points", "falling vin", "text", "not a table"])
def test_damaged_parameters_fail(tmp_path, damage):
    print(f"parameters with {damage}")
    data = good_parameters()
    if damage == "no pump":
        del data["pump"]
    elif damage == "no clamp":
        del data["clamp"]
    elif damage == "nan":
        data["pump"]["current_ua"][0][3] = float("nan")
    elif damage == "short row":
        data["pump"]["current_ua"][1] = data["pump"]["current_ua"][1][:-1]
    elif damage == "five points":
        data["pump"]["ratio"] = RATIOS[:5]
        data["pump"]["current_ua"] = [row[:5] for row in data["pump"]["current_ua"]]
    elif damage == "falling vin":
        data["pump"]["vin_v"] = data["pump"]["vin_v"][::-1]
    elif damage == "text":
        data["clamp"]["current_ua"][4] = "high"
    elif damage == "not a table":
        data = [1, 2, 3]
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(TableError):
        iwake_model.load(path)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(TableError):
        iwake_model.load(tmp_path / "absent.json")
    path = tmp_path / "garbled.json"
    path.write_text('{"pump": {"vin_v": [0.35, 0.5')
    with pytest.raises(TableError):
        iwake_model.load(path)


def test_ripple_counts_the_edge_exchange():
    print("1 uA at 2 MHz into 20 pF, with 0.25 pC taken back at each edge")
    assert iwake_model.ripple_mv(1.0, 20.0, 2.0, edge_pc=0.25) == pytest.approx(25.0)


def test_edge_charge_reads_back_from_a_ripple_table():
    print("a table whose ripple is 25 mV at 1 uA into 20 pF holds 0.25 pC at each edge")
    vins = [0.35, 0.5]
    currents = [[1.0] * len(RATIOS) for _ in vins]
    ripples = [[25.0] * len(RATIOS) for _ in vins]
    pump = PumpTable(vins, RATIOS, currents, ripple_mv=ripples, cout_pf=20.0)
    assert pump.edge_charge_pc(0.4, 1.0) == pytest.approx(0.25)
    with pytest.raises(TableError):
        PumpTable(vins, RATIOS, currents, ripple_mv=ripples)
