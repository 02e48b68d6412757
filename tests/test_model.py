import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import lptv, spice, switching, waves  # noqa: E402
from model.bench import ROTATION  # noqa: E402
from model.network import BOLTZMANN, ModelError, Network, Rotation  # noqa: E402

STEPS = 400
GAP = 20e-12
PORTS, LAYERS, SLOT = ROTATION.ports, ROTATION.layers, ROTATION.slot


def carotor_network(**changes):
    """Package and core element values near those of the bench."""
    values = dict(r_source=50.0, l_bond=4e-9, r_bond=0.5, c_pin=100e-15, r_bus=0.1,
                  c_bus=[1.2e-12] * PORTS, c_layer=[3.0e-12] * LAYERS)
    values.update(changes)
    return Network(**values)


def ideal_system(net=None, resistance=3.3, edge=0.0, steps=STEPS, rotation=ROTATION):
    """Every switch 1/R in its own slot less a gap, forward rotation."""
    net = net or carotor_network()
    slot = rotation.slot
    rises = np.array([rotation.slot_of(pulse) * slot + GAP / 2 for pulse in range(rotation.layers)])
    falls = rises + slot - GAP
    responses = [switching.ideal_response(resistance, slot - GAP, edge)] * rotation.ports
    return lptv.discretise(net, rotation, switching.schedule(rotation, responses, rises, falls, steps))


def db(value):
    return 20 * np.log10(abs(value))


def port_impedance(net, frequency):
    """Looking into a port from its 50 ohm source with every switch open."""
    omega = 2 * np.pi * frequency
    bus = net.r_bus + 1 / (1j * omega * net.c_bus[0])
    return 1j * omega * net.l_bond + net.r_bond + 1 / (1j * omega * net.c_pin + 1 / bus)


# known answers

def test_layer_keeps_exp_of_minus_slot_over_rc():
    resistance, capacitance = 50.0, 3e-12
    net = carotor_network(c_bus=[1.0] * PORTS, c_layer=[capacitance] * LAYERS)
    conductance = np.zeros((STEPS, PORTS, LAYERS))
    per_slot = STEPS // 8
    conductance[:per_slot, 0, 0] = 1 / resistance
    system = lptv.discretise(net, ROTATION, conductance)
    state = np.zeros(net.states)
    state[net.layer[0]] = 1.0
    for n in range(per_slot):
        state = system.phi[n] @ state
    assert state[net.layer[0]] == pytest.approx(np.exp(-SLOT / (resistance * capacitance)), rel=1e-6)


def low_frequency_s(rotation, r_source, r_loop, capacitance):
    """S of an ideal commutated core far below the switching rate, S[q, p] with port p driven.

    A layer holds its charge between visits, so only the order of the visits counts. At each visit
    it relaxes towards the port's EMF by a = exp(-slot / (R C)), and the N layers that visit a port
    in one revolution draw a mean current of N C dv / T from it.
    """
    ports, layers = rotation.ports, rotation.layers
    a = np.exp(-rotation.slot / (r_loop * capacitance))
    order = sorted(range(ports), key=lambda port: rotation.offsets[port])
    s = np.zeros((ports, ports))
    for driven in range(ports):
        emf = np.eye(ports)[driven]
        steady = np.eye(ports)
        after = np.zeros(ports)
        for visit, port in enumerate(order):
            steady[visit, visit - 1] -= a
            after[visit] = (1 - a) * emf[port]
        voltage = np.linalg.solve(steady, after)
        for visit, port in enumerate(order):
            current = layers * capacitance * (voltage[visit] - voltage[visit - 1]) / rotation.period
            s[port, driven] = 2 * (emf[port] - r_source * current) - emf[port]
    return s


@pytest.mark.parametrize("rate, layers, offsets, relaxation", [
    (250e6, 6, (0, 2, 4), 1.0),
    (100e6, 5, (0, 1, 3), 2.0),
])
def test_other_rotation_meets_the_low_frequency_limit(rate, layers, offsets, relaxation):
    # Hard switches and a vanishing package, so the loop is the 50 ohm port and the switch alone.
    # The output is sampled at sub-interval starts, which is first order in the step against
    # the loop's fast current, hence the fine step.
    rotation = Rotation(rate, layers, offsets)
    r_switch, r_small = 0.5, 1e-3
    r_loop = 50.0 + 2 * r_small + r_switch
    capacitance = relaxation * rotation.period / (layers * r_loop)
    net = Network(r_source=50.0, l_bond=1e-15, r_bond=r_small, c_pin=1e-18, r_bus=r_small,
                  c_bus=[1e-18] * rotation.ports, c_layer=[capacitance] * layers)
    rises = np.array([rotation.slot_of(pulse) * rotation.slot for pulse in range(layers)])
    responses = [switching.ideal_response(r_switch, rotation.slot)] * rotation.ports
    conductance = switching.schedule(rotation, responses, rises, rises + rotation.slot, 800 * layers)
    s = lptv.s_parameters(lptv.discretise(net, rotation, conductance), rate / 1e4)
    assert s == pytest.approx(low_frequency_s(rotation, 50.0, r_loop, capacitance), abs=2e-3)


def test_low_frequency_limit_of_z0_c_equal_to_a_slot():
    # With Z0 C = Ts / N a layer keeps 1/e of its charge after each visit.
    rotation = Rotation(400e6, 8, (0, 3, 6))
    s = low_frequency_s(rotation, 50.0, 50.0, rotation.slot / 50.0)
    a = np.exp(-1)
    held = a * a * (1 - a) / (1 - a ** 3)
    charged = a * held + 1 - a
    assert s[1, 0] == pytest.approx(2 * (1 - a) * charged)
    assert s[2, 0] == pytest.approx(2 * (1 - a) * a * charged)
    assert s[0, 0] == pytest.approx(1 - 2 * (charged - held))
    assert db(s[2, 0]) == pytest.approx(-10.19, abs=0.01)


def test_open_switches_give_the_port_reflection():
    net = carotor_network()
    system = lptv.discretise(net, ROTATION, np.zeros((64, PORTS, LAYERS)))
    for frequency in (30e6, 210e6, 800e6):
        z = port_impedance(net, frequency)
        s = lptv.s_parameters(system, frequency)
        assert s[0, 0] == pytest.approx((z - 50) / (z + 50), abs=1e-9)
        assert abs(s[1, 0]) < 1e-12


def test_open_switches_give_nyquist_noise():
    net = carotor_network()
    frequency = 210e6
    system = lptv.discretise(net, ROTATION, np.zeros((64, PORTS, LAYERS)))
    sources = lptv.noise_sources(system, 0.0, 0.0, (0.0, 0.0), frequency)
    total, _ = lptv.output_noise(system, sources, frequency, 0)
    z = port_impedance(net, frequency)
    expected = 4 * BOLTZMANN * net.temperature * z.real * abs(50 / (50 + z)) ** 2
    assert total == pytest.approx(expected, rel=1e-6)


def test_ideal_core_circulates_forward():
    system = ideal_system()
    s = lptv.s_parameters(system, 210e6)
    assert db(s[1, 0]) > -5
    assert db(s[2, 0]) < -15
    assert db(s[2, 1]) == pytest.approx(db(s[1, 0]), abs=0.05)
    assert db(s[0, 2]) == pytest.approx(db(s[1, 0]), abs=0.05)


def test_noise_figure_of_the_passive_core_is_near_its_loss():
    system = ideal_system()
    frequency = 210e6
    sources = lptv.noise_sources(system, 4 * BOLTZMANN * 300.15, 0.0, (0.0, 0.0), frequency)
    nf, _ = lptv.noise_figure_db(system, sources, frequency, 1, 2)
    loss = -db(lptv.s_parameters(system, frequency)[2, 1])
    assert abs(nf - loss) < 1.0


# errors that must show

def test_swapped_port_is_far_from_s21():
    s = lptv.s_parameters(ideal_system(), 210e6)
    assert abs(db(s[1, 0]) - db(s[2, 0])) > 0.5


def test_layer_capacitance_off_by_two_moves_the_answer():
    plain = lptv.s_parameters(ideal_system(), 210e6)
    doubled = lptv.s_parameters(ideal_system(carotor_network(c_layer=[6e-12] * LAYERS)), 210e6)
    assert abs(db(plain[1, 0]) - db(doubled[1, 0])) > 0.1
    assert abs(db(plain[2, 0]) - db(doubled[2, 0])) > 3


def test_wrong_phase_map_reverses_the_rotation():
    forward = lptv.s_parameters(ideal_system(), 210e6)
    swapped_map = Rotation(ROTATION.rate, ROTATION.layers, (0, 6, 3))
    swapped = lptv.s_parameters(ideal_system(rotation=swapped_map), 210e6)
    assert db(swapped[2, 0]) == pytest.approx(db(forward[1, 0]), abs=0.05)
    assert abs(db(swapped[1, 0]) - db(forward[1, 0])) > 10


def test_pulse_width_moves_only_the_falling_edge():
    response = switching.ideal_response(2.0, 300e-12, 20e-12)
    since = np.array([15e-12, 150e-12, 265e-12, 295e-12])
    assert response.at(since, 300e-12) == pytest.approx([0.5, 0.5, 0.5, 0.375])
    assert response.at(since, 270e-12) == pytest.approx([0.5, 0.5, 0.375, 0.0])


def test_driver_delay_keeps_the_rising_edge_on_the_rise():
    delay, width = 160e-12, 290e-12
    time = np.arange(0, 1.2e-9, 1e-12)
    rising = np.clip((time - 0.3e-9 - delay) / 20e-12, 0, 1)
    falling = np.clip((0.3e-9 + width + delay - time) / 20e-12, 0, 1)
    conductance = rising * falling
    response = switching.PulseResponse(time, conductance, 0.3e-9, 0.3e-9 + width)
    since = np.array([delay + 10e-12, delay + 150e-12])
    assert response.at(since, width + 10e-12) == pytest.approx(response.at(since, width))
    assert response.closed(width) == pytest.approx(1.0)


# measurements on the transistor runs

def test_tone_fit_sees_through_images():
    step = 10e-12
    time = np.arange(0, 40e-9, step)
    tone = 210e6
    wanted = 0.3 * np.exp(1j * 0.7)
    wave = np.real(wanted * np.exp(2j * np.pi * tone * time))
    wave += 0.05 * np.cos(2 * np.pi * 190e6 * time + 1.0) + 0.02 * np.cos(2 * np.pi * 400e6 * time) + 0.01
    found = waves.tone_phasors(time, wave[:, None], tone, 15e-9, 400e6)[0]
    assert found == pytest.approx(wanted, abs=1e-9)


def test_pulse_timing_reads_each_slot_and_checks_the_rate():
    period, slot, ramp, width = ROTATION.period, ROTATION.slot, 30e-12, 290e-12
    time = np.arange(0, 20e-9, 1e-12)
    pulses = []
    for pulse in range(LAYERS):
        phase = (time - pulse * slot) % period
        pulses.append(1.2 * np.clip(np.minimum(phase / ramp, (width - phase) / ramp), 0, 1))
    rises, falls, edge_rise, edge_fall = waves.pulse_timing(time, np.array(pulses), 1.2, 1e-9, ROTATION)
    assert rises == pytest.approx(np.arange(LAYERS) * slot + ramp / 2, abs=0.5e-12)
    assert falls == pytest.approx(np.arange(LAYERS) * slot + width - ramp / 2, abs=0.5e-12)
    assert edge_rise == pytest.approx(0.8 * ramp, abs=0.5e-12)
    assert edge_fall == pytest.approx(0.8 * ramp, abs=0.5e-12)
    with pytest.raises(ModelError, match="repeats"):
        waves.pulse_timing(time, np.array(pulses), 1.2, 1e-9, Rotation(300e6, LAYERS, ROTATION.offsets))
    with pytest.raises(ModelError, match="slot pulses"):
        waves.pulse_timing(time, np.array(pulses[:7]), 1.2, 1e-9, ROTATION)


def test_short_window_fails():
    time = np.arange(0, 20e-9, 10e-12)
    gate = np.where(time > 2e-9, 1.2, 0.0)
    with pytest.raises(ModelError, match="window"):
        waves.window(time, gate[None, :], 0.3)


# inputs

def write(path, text):
    path.write_text(text)
    return str(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        spice.columns(str(tmp_path / "reference_ports.txt"), ["v(src1)"])
    with pytest.raises(ModelError, match="no such file"):
        spice.element(str(tmp_path / "carotor.sp"), "Rw_p1")


def test_garbled_wrdata_raises(tmp_path):
    wrong = write(tmp_path / "a.txt", " time v(out2)\n 0 1\n 1e-12 2\n")
    with pytest.raises(ModelError, match="columns"):
        spice.columns(wrong, ["v(src1)"])
    broken = write(tmp_path / "b.txt", " time v(src1)\n 0 1\n 1e-12 x2\n")
    with pytest.raises(ModelError, match="unreadable"):
        spice.columns(broken, ["v(src1)"])


def test_printed_values_must_all_be_there(tmp_path):
    log = write(tmp_path / "run.log", "bus1_pf = 1.13e+00\nlayer0_pf = nan\n")
    assert spice.printed(log, ["bus1_pf"]) == {"bus1_pf": pytest.approx(1.13)}
    with pytest.raises(ModelError, match="not printed"):
        spice.printed(log, ["bus1_pf", "bus2_pf"])
    with pytest.raises(ModelError, match="not printed"):
        spice.printed(log, ["layer0_pf"])


def test_element_values_and_garbled_numbers(tmp_path):
    deck = write(tmp_path / "top.sp", "Rw_p1 P1 BUS1 0.1 tc1=3.4e-3 ; bus\nLbond1 out1 bond1 4n\nCw_pad1 P1 VSS 1OOf\n")
    assert spice.element(deck, "lbond1") == (pytest.approx(4e-9), 0.0)
    assert spice.resistance(deck, "Rw_p1", 127.0) == pytest.approx(0.1 * 1.34)
    with pytest.raises(ModelError, match="SPICE number"):
        spice.element(deck, "Cw_pad1")
    with pytest.raises(ModelError, match="no element"):
        spice.element(deck, "Rw_p2")


def test_netlist_without_core_raises(tmp_path):
    netlist = write(tmp_path / "cells.spice", ".subckt swdrv IN G VDD VSS\n.ends swdrv\n")
    with pytest.raises(ModelError, match="sc_core"):
        spice.switch_parameters(netlist)


def test_bad_element_values_raise():
    with pytest.raises(ModelError):
        carotor_network(c_layer=[3e-12])
    with pytest.raises(ModelError):
        carotor_network(r_bus=0.0)
    with pytest.raises(ModelError, match="rotation"):
        lptv.discretise(carotor_network(c_layer=[3e-12] * 7), ROTATION, np.zeros((64, PORTS, LAYERS)))
