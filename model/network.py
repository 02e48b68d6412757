"""The core as a switched linear network: its rotation, element values and state equations."""
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Rotation:
    """How the layers revolve: the switching rate, the number of layers and the phase map.

    The switch of port p in layer k closes on pulse P<(k + offsets[p]) mod layers>, and pulse P<j>
    is high in slot j of the forward rotation.
    """
    rate: float
    layers: int
    offsets: tuple

    def __post_init__(self):
        object.__setattr__(self, "offsets", tuple(int(offset) for offset in self.offsets))
        if not (np.isfinite(self.rate) and self.rate > 0):
            raise ModelError(f"switching rate must be positive: {self.rate}")
        if int(self.layers) != self.layers or self.layers < 2:
            raise ModelError(f"need at least two layers: {self.layers}")
        if len(self.offsets) < 2 or len(self.offsets) > self.layers:
            raise ModelError(f"need two to {self.layers} ports, got {len(self.offsets)}")
        if len(set(self.offsets)) != len(self.offsets) or not all(0 <= o < self.layers for o in self.offsets):
            raise ModelError(f"phase map offsets must be distinct slots of the revolution: {self.offsets}")

    @property
    def ports(self):
        return len(self.offsets)

    @property
    def period(self):
        return 1.0 / self.rate

    @property
    def slot(self):
        return self.period / self.layers

    def pulse_of(self, port, layer):
        """Pulse P<j> that closes the switch of port (0-based) in layer."""
        return (layer + self.offsets[port]) % self.layers

    def slot_of(self, pulse, direction=0):
        """Slot in which pulse P<j> is high; DIR = 1 runs the pulses backwards."""
        return pulse % self.layers if direction == 0 else (-pulse) % self.layers


@dataclass
class Network:
    """Element values of the core and its package, each port alike except the node capacitances.

    The lengths of c_bus and c_layer give the number of ports and layers.
    """
    r_source: float
    l_bond: float
    r_bond: float
    c_pin: float
    r_bus: float
    c_bus: np.ndarray
    c_layer: np.ndarray
    temperature: float = 300.15

    def __post_init__(self):
        self.c_bus = np.asarray(self.c_bus, dtype=float)
        self.c_layer = np.asarray(self.c_layer, dtype=float)
        if self.c_bus.ndim != 1 or self.c_layer.ndim != 1 or self.c_bus.size < 2 or self.c_layer.size < 2:
            raise ModelError("bus and layer capacitances must be lists of two or more")
        values = [self.r_source, self.l_bond, self.r_bond, self.c_pin, self.r_bus,
                  *self.c_bus, *self.c_layer, self.temperature]
        if not all(np.isfinite(values)) or min(values) <= 0:
            raise ModelError(f"element values must be positive: {values}")

    @property
    def ports(self):
        return self.c_bus.size

    @property
    def layers(self):
        return self.c_layer.size

    # state vector: bond-wire currents, pin voltages, bus voltages, layer voltages
    @property
    def current(self):
        return np.arange(self.ports)

    @property
    def pin(self):
        return self.ports + np.arange(self.ports)

    @property
    def bus(self):
        return 2 * self.ports + np.arange(self.ports)

    @property
    def layer(self):
        return 3 * self.ports + np.arange(self.layers)

    @property
    def states(self):
        return 3 * self.ports + self.layers

    def check(self, rotation):
        """The network must have the rotation's ports and layers."""
        if (self.ports, self.layers) != (rotation.ports, rotation.layers):
            raise ModelError(f"network of {self.ports} ports and {self.layers} layers, rotation of "
                             f"{rotation.ports} and {rotation.layers}")


def storage(network):
    """Inductance or capacitance of each state."""
    return np.concatenate([np.full(network.ports, network.l_bond), np.full(network.ports, network.c_pin),
                           network.c_bus, network.c_layer])


def state_matrices(network, conductance):
    """A and B of dx/dt = A x + B e for one set of switch conductances G[port, layer].

    L di_p/dt     = e_p - (R_s + R_b) i_p - v_pin,p
    C_pin dv_pin  = i_p - (v_pin,p - v_bus,p) / R_bus
    C_bus dv_bus  = (v_pin,p - v_bus,p) / R_bus - sum_k G_pk (v_bus,p - v_k)
    C_k dv_k      = sum_p G_pk (v_bus,p - v_k)
    """
    ports, layers = network.ports, network.layers
    g = np.asarray(conductance, dtype=float)
    if g.shape != (ports, layers):
        raise ModelError(f"conductance must be {ports} x {layers}")
    current, pin, bus, layer = network.current, network.pin, network.bus, network.layer
    k = np.zeros((network.states, network.states))
    k[current, current] = network.r_source + network.r_bond
    k[current, pin] = 1.0
    k[pin, current] = -1.0
    bus_g = 1.0 / network.r_bus
    k[pin, pin] += bus_g
    k[pin, bus] -= bus_g
    k[bus, pin] -= bus_g
    k[bus, bus] += bus_g
    for port in range(ports):
        for index in range(layers):
            value = g[port, index]
            b, l = bus[port], layer[index]
            k[b, b] += value
            k[l, l] += value
            k[b, l] -= value
            k[l, b] -= value
    inverse = 1.0 / storage(network)
    a = -inverse[:, None] * k
    b = np.zeros((network.states, ports))
    b[current, np.arange(ports)] = inverse[current]
    return a, b

