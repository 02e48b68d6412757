"""The core as a switched linear network: state equations and the phase map."""
from dataclasses import dataclass, field

import numpy as np

PORTS = 3
LAYERS = 8
PORT_OFFSETS = (0, 3, 6)
CLOCK_HZ = 3.2e9
PERIOD = 8 / CLOCK_HZ
SLOT = PERIOD / 8
BOLTZMANN = 1.380649e-23


class ModelError(Exception):
    pass


def pulse_of(port, layer):
    """Pulse P<j> that closes the switch of port (0-based) in layer."""
    return (layer + PORT_OFFSETS[port]) % LAYERS


def slot_of(pulse, direction=0):
    """Slot in which pulse P<j> is high; DIR = 1 runs the pulses backwards."""
    return pulse % LAYERS if direction == 0 else (-pulse) % LAYERS


@dataclass
class Network:
    """Element values of the core and its package, each port alike except the node capacitances."""
    r_source: float = 50.0
    l_bond: float = 4e-9
    r_bond: float = 0.5
    c_pin: float = 100e-15
    r_bus: float = 0.1
    c_bus: np.ndarray = field(default_factory=lambda: np.full(PORTS, 1.2e-12))
    c_layer: np.ndarray = field(default_factory=lambda: np.full(LAYERS, 3.0e-12))
    temperature: float = 300.15

    def __post_init__(self):
        self.c_bus = np.asarray(self.c_bus, dtype=float)
        self.c_layer = np.asarray(self.c_layer, dtype=float)
        if self.c_bus.shape != (PORTS,) or self.c_layer.shape != (LAYERS,):
            raise ModelError("need three bus and eight layer capacitances")
        values = [self.r_source, self.l_bond, self.r_bond, self.c_pin, self.r_bus,
                  *self.c_bus, *self.c_layer, self.temperature]
        if not all(np.isfinite(values)) or min(values) <= 0:
            raise ModelError(f"element values must be positive: {values}")


# state vector: bond-wire currents, pin voltages, bus voltages, layer voltages
CURRENT = np.arange(PORTS)
PIN = PORTS + np.arange(PORTS)
BUS = 2 * PORTS + np.arange(PORTS)
LAYER = 3 * PORTS + np.arange(LAYERS)
STATES = 3 * PORTS + LAYERS


def storage(network):
    """Inductance or capacitance of each state."""
    return np.concatenate([np.full(PORTS, network.l_bond), np.full(PORTS, network.c_pin),
                           network.c_bus, network.c_layer])


def state_matrices(network, conductance):
    """A and B of dx/dt = A x + B e for one set of switch conductances G[port, layer].

    L di_p/dt     = e_p - (R_s + R_b) i_p - v_pin,p
    C_pin dv_pin  = i_p - (v_pin,p - v_bus,p) / R_bus
    C_bus dv_bus  = (v_pin,p - v_bus,p) / R_bus - sum_k G_pk (v_bus,p - v_k)
    C_k dv_k      = sum_p G_pk (v_bus,p - v_k)
    """
    g = np.asarray(conductance, dtype=float)
    if g.shape != (PORTS, LAYERS):
        raise ModelError(f"conductance must be {PORTS} x {LAYERS}")
    k = np.zeros((STATES, STATES))
    k[CURRENT, CURRENT] = network.r_source + network.r_bond
    k[CURRENT, PIN] = 1.0
    k[PIN, CURRENT] = -1.0
    bus_g = 1.0 / network.r_bus
    k[PIN, PIN] += bus_g
    k[PIN, BUS] -= bus_g
    k[BUS, PIN] -= bus_g
    k[BUS, BUS] += bus_g
    for port in range(PORTS):
        for layer in range(LAYERS):
            value = g[port, layer]
            b, l = BUS[port], LAYER[layer]
            k[b, b] += value
            k[l, l] += value
            k[b, l] -= value
            k[l, b] -= value
    inverse = 1.0 / storage(network)
    a = -inverse[:, None] * k
    b = np.zeros((STATES, PORTS))
    b[CURRENT, np.arange(PORTS)] = inverse[CURRENT]
    return a, b


def outer_voltage(network, state, emf):
    """Voltage at the outer end of each bond wire, v_out = e - R_s i."""
    return emf - network.r_source * state[..., CURRENT, :]
