import json
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import lptv, sweep, switching  # noqa: E402
from model.bench import ROTATION  # noqa: E402
from model.network import ModelError, Network, Rotation  # noqa: E402

LIMITS = {"il_f210": (5.0, True), "iso_f210": (15.0, False), "s11_f210": (-10.0, True)}


def s_matrix(transmit, isolate, reflect):
    """Forward S of three ports: S21, S32, S13 from transmit, S31, S12, S23 from isolate."""
    s = np.diag(reflect).astype(complex)
    for port in range(3):
        s[(port + 1) % 3, port] = transmit[port]
        s[(port + 2) % 3, port] = isolate[port]
    return s


def db(value):
    return 20 * np.log10(value)


# worst figures

@pytest.mark.parametrize("transmit, isolate, reflect", [
    ((0.6, 0.5, 0.55), (0.1, 0.2, 0.15), (0.2, 0.3, 0.25)),
    ((0.55, 0.6, 0.5), (0.2, 0.15, 0.1), (0.3, 0.25, 0.2)),
])
def test_worst_path_and_port_in_either_order(transmit, isolate, reflect):
    found = sweep.worst_figures({210e6: s_matrix(transmit, isolate, reflect)}, ROTATION)
    assert found["il_f210"] == pytest.approx(-db(0.5))
    assert found["iso_f210"] == pytest.approx(-db(0.2))
    assert found["s11_f210"] == pytest.approx(db(0.3))


def test_reversed_phase_map_swaps_loss_and_isolation():
    s = s_matrix((0.6, 0.6, 0.6), (0.1, 0.1, 0.1), (0.2, 0.2, 0.2))
    found = sweep.worst_figures({210e6: s}, Rotation(ROTATION.rate, ROTATION.layers, (0, 6, 3)))
    assert found["il_f210"] == pytest.approx(-db(0.1))
    assert found["iso_f210"] == pytest.approx(-db(0.6))


def test_broken_s_matrix_fails():
    s = s_matrix((0.6, 0.6, 0.6), (0.1, 0.0, 0.1), (0.2, 0.2, 0.2))
    with pytest.raises(ModelError, match="210"):
        sweep.worst_figures({210e6: s}, ROTATION)
    with pytest.raises(ModelError, match="3-port"):
        sweep.worst_figures({210e6: np.full((2, 2), 0.5)}, ROTATION)


# margins and the best point

def test_margins_are_the_least_distance_inside_each_limit():
    limits = {**LIMITS, "il_f030": (5.0, True), "iso_f030": (15.0, False)}
    values = {"il_f210": 4.5, "il_f030": 4.7, "iso_f210": 15.2, "iso_f030": 16.0, "s11_f210": -11.0}
    found = sweep.margins(values, limits)
    assert found == {"il_margin_db": pytest.approx(0.3), "iso_margin_db": pytest.approx(0.2),
                     "s11_margin_db": pytest.approx(1.0), "least_margin_db": pytest.approx(0.2)}
    assert sweep.margins({**values, "il_f030": 5.3}, limits)["least_margin_db"] == pytest.approx(-0.3)
    assert sweep.margins({**values, "il_f210": 5.3}, limits)["il_margin_db"] == pytest.approx(-0.3)
    assert sweep.margins({**values, "s11_f210": -9.0}, limits)["least_margin_db"] == pytest.approx(-1.0)


@pytest.mark.parametrize("corners", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_best_point_takes_the_worst_corner_first(corners):
    margins = {("tt", 3.0): 1.0, ("ss_cold", 3.0): 0.1, ("tt", 3.2): 0.4, ("ss_cold", 3.2): 0.3}
    rows = [{"corner": corner, "layer_pf": layer, "bond_nh": 4.0, "least_margin_db": margins[(corner, layer)]}
            for corner in corners for layer in (3.0, 3.2)]
    points = sweep.least_margins(rows, "least_margin_db")
    assert points == {(3.0, 4.0): pytest.approx(0.1), (3.2, 4.0): pytest.approx(0.3)}
    assert max(points, key=points.get) == (3.2, 4.0)


def test_table_balances_isolation_against_return():
    rows = []
    for layer, iso, s11, il in ((3.0, 1.0, 1.1, -0.3), (3.4, -0.1, 2.5, -0.1)):
        rows.append({"corner": "tt", "layer_pf": layer, "bond_nh": 4.0, "il_f210": 0.0, "iso_f210": 0.0,
                     "s11_f210": 0.0, "il_margin_db": il, "iso_margin_db": iso, "s11_margin_db": s11,
                     "least_margin_db": min(il, iso, s11)})
    text = sweep.table(rows, [210e6])
    assert "largest least margin of isolation and return: 1.00 dB at 3.00 pF and 4.0 nH" in text
    assert "largest least margin of all three figures: -0.10 dB at 3.40 pF and 4.0 nH" in text


def test_limits_come_from_the_specification():
    limits = sweep.read_limits(sweep.LIMITS, [30e6, 210e6, 390e6])
    assert limits["il_f210"] == (5.0, True)
    assert limits["iso_f030"] == (15.0, False)
    assert limits["s11_f390"] == (-10.0, True)


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(ModelError, match="unreadable"):
        sweep.read_limits(str(tmp_path / "none.toml"), [210e6])
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('spec = [ { name = "fwd_il_12_f210", max = 5.0 }\n')
    with pytest.raises(ModelError, match="unreadable"):
        sweep.read_limits(str(garbled), [210e6])
    partial = tmp_path / "partial.toml"
    partial.write_text('spec = [ { name = "fwd_il_12_f210", max = 5.0 }, { name = "fwd_s11_f210", max = -10.0 } ]\n')
    with pytest.raises(ModelError, match="fwd_iso_13_f210"):
        sweep.read_limits(str(partial), [210e6])


# the sweep itself

class IdealRun(sweep.Run):
    """A run of hard switches with a 20 ps gap, built without ngspice."""

    def __init__(self, corner, layer_scale=1.0):
        self.corner = corner
        self.rotation = ROTATION
        self.network = Network(r_source=50.0, l_bond=4e-9, r_bond=0.5, c_pin=100e-15, r_bus=0.1,
                               c_bus=[1.2e-12] * 3, c_layer=np.linspace(2.9e-12, 3.1e-12, 8) * layer_scale)
        slot = ROTATION.slot
        rises = np.array([ROTATION.slot_of(pulse) * slot + 10e-12 for pulse in range(8)])
        responses = [switching.ideal_response(3.3, slot - 20e-12)] * 3
        self.conductance = switching.schedule(ROTATION, responses, rises, rises + slot - 20e-12, 400)


def test_sweep_at_the_runs_own_values_is_the_model():
    run = IdealRun("tt")
    rows = sweep.sweep([run], [3.0], [4.0], [210e6], LIMITS)
    system = lptv.discretise(run.network, ROTATION, run.conductance)
    expected = sweep.worst_figures({210e6: lptv.s_parameters(system, 210e6)}, ROTATION)
    assert len(rows) == 1
    assert rows[0]["il_f210"] == pytest.approx(expected["il_f210"], abs=1e-9)
    assert rows[0]["iso_f210"] == pytest.approx(expected["iso_f210"], abs=1e-9)


def test_other_corner_keeps_its_ratio_to_tt_and_the_bond_keeps_its_q():
    typical, slow = IdealRun("tt"), IdealRun("ss_cold", layer_scale=1.1)
    network = slow.network_at(3.3e-12 / float(np.mean(typical.network.c_layer)), 6e-9)
    assert np.mean(network.c_layer) == pytest.approx(1.1 * 3.3e-12)
    assert network.r_bond / network.l_bond == pytest.approx(0.5 / 4e-9)
    rows = sweep.sweep([slow, typical], [3.3], [6.0], [210e6], LIMITS)
    system = lptv.discretise(network, ROTATION, slow.conductance)
    expected = sweep.worst_figures({210e6: lptv.s_parameters(system, 210e6)}, ROTATION)
    assert rows[0]["corner"] == "ss_cold"
    assert rows[0]["iso_f210"] == pytest.approx(expected["iso_f210"], abs=1e-9)


def test_sweep_needs_one_run_at_tt():
    with pytest.raises(ModelError, match="tt"):
        sweep.sweep([IdealRun("ss_cold")], [3.0], [4.0], [210e6], LIMITS)


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        sweep.Run(str(tmp_path))
    (tmp_path / "model_inputs.json").write_text(json.dumps({"rotation": {"rate": 4e8}}))
    with pytest.raises(ModelError, match="unreadable"):
        sweep.Run(str(tmp_path))
    (tmp_path / "model_inputs.json").write_text("{\"rotation\": ")
    with pytest.raises(ModelError, match="unreadable"):
        sweep.Run(str(tmp_path))
