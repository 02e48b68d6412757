"""Periodic steady state and cyclostationary noise of the switched network.

Each sub-interval n of length h has constant matrices A_n, B, so it is stepped exactly:
    x(t_n + h) = Phi_n x(t_n) + forced part,  Phi_n = expm(A_n h).
"""
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm

from .network import BOLTZMANN, ModelError, state_matrices, storage


@dataclass
class Discrete:
    network: object
    rotation: object
    conductance: np.ndarray
    a: np.ndarray
    b: np.ndarray
    phi: np.ndarray
    step: float

    @property
    def steps(self):
        return self.a.shape[0]

    @property
    def period(self):
        return self.rotation.period

    @property
    def times(self):
        return self.step * np.arange(self.steps)


def discretise(network, rotation, conductance):
    """Exact step matrices for a revolution split into len(conductance) equal sub-intervals."""
    network.check(rotation)
    conductance = np.asarray(conductance, dtype=float)
    if conductance.ndim != 3 or conductance.shape[1:] != (rotation.ports, rotation.layers):
        raise ModelError(f"conductance must be steps x {rotation.ports} x {rotation.layers}")
    steps = conductance.shape[0]
    step = rotation.period / steps
    a = np.empty((steps, network.states, network.states))
    phi = np.empty_like(a)
    cache = {}
    for n in range(steps):
        key = conductance[n].tobytes()
        if key not in cache:
            a_n, _ = state_matrices(network, conductance[n])
            cache[key] = (a_n, expm(a_n * step))
        a[n], phi[n] = cache[key]
    _, b = state_matrices(network, conductance[0])
    return Discrete(network, rotation, conductance, a, b, phi, step)


def periodic_states(system, frequency):
    """States at the start of every sub-interval, for a unit EMF e^{jwt} at each port in turn.

    The steady state satisfies x(t + T) = x(t) e^{jwT}, so with the monodromy matrix M and the
    forced response w of one revolution from rest, x(0) = (e^{jwT} I - M)^-1 w.
    Returns x[n, state, driven port].
    """
    omega = 2 * np.pi * frequency
    if omega <= 0:
        raise ModelError("frequency must be positive")
    h = system.step
    network = system.network
    identity = np.eye(network.states)
    shift = np.exp(1j * omega * h)
    # forced part of each step: (jwI - A)^-1 (e^{jwh} I - Phi) B
    forced = np.linalg.solve(1j * omega * identity - system.a,
                             (shift * identity - system.phi) @ system.b)
    phase = np.exp(1j * omega * system.times)
    state = np.zeros((network.states, network.ports), dtype=complex)
    monodromy = identity.astype(complex)
    for n in range(system.steps):
        state = system.phi[n] @ state + forced[n] * phase[n]
        monodromy = system.phi[n] @ monodromy
    start = np.linalg.solve(np.exp(1j * omega * system.period) * identity - monodromy, state)
    states = np.empty((system.steps + 1, network.states, network.ports), dtype=complex)
    states[0] = start
    for n in range(system.steps):
        states[n + 1] = system.phi[n] @ states[n] + forced[n] * phase[n]
    return states


def harmonics(system, frequency, orders):
    """Outer port voltages at f + k fs for each k in orders, per unit EMF: V[k, port, driven]."""
    states = periodic_states(system, frequency)[:-1]
    times = system.times
    network = system.network
    emf = np.eye(network.ports)[None, :, :] * np.exp(1j * 2 * np.pi * frequency * times)[:, None, None]
    outer = emf - network.r_source * states[:, network.current, :]
    envelope = outer * np.exp(-1j * 2 * np.pi * frequency * times)[:, None, None]
    result = []
    for order in orders:
        turn = np.exp(-1j * 2 * np.pi * order * times / system.period)
        result.append(np.mean(envelope * turn[:, None, None], axis=0))
    return np.array(result)


def s_parameters(system, frequency):
    """S[q, p] at the outer ends of the bond wires, S = 2 V_q / E_p - delta_qp."""
    outer = harmonics(system, frequency, [0])[0]
    return 2 * outer - np.eye(system.network.ports)


def conversions(system, frequency, orders):
    """|2 V_q(f + k fs) / E_p| for every k, port q and driven port p (k = 0 less the incident wave)."""
    outer = harmonics(system, frequency, orders)
    waves = 2 * outer
    for index, order in enumerate(orders):
        if order == 0:
            waves[index] -= np.eye(system.network.ports)
    return waves


def output_sensitivity(system, frequency, port):
    """lambda(t) at the sub-interval boundaries for the outer voltage of port at frequency f.

    lambda(tau)^T b is the f component of that voltage for a unit impulse b into the states at
    tau. Backwards over each step: lambda_n = Psi_n^T c + e^{-jwh} Phi_n^T lambda_{n+1}, with
    Psi_n = (A_n - jwI)^-1 (Phi_n e^{-jwh} - I), and lambda is periodic.
    """
    omega = 2 * np.pi * frequency
    h = system.step
    network = system.network
    identity = np.eye(network.states)
    c = np.zeros(network.states)
    c[network.current[port]] = -network.r_source
    damp = np.exp(-1j * omega * h)
    psi = np.linalg.solve(system.a - 1j * omega * identity, damp * system.phi - identity)
    own = np.einsum("nij,i->nj", psi, c)
    carry = [damp * phi for phi in system.phi]
    total = np.zeros(network.states, dtype=complex)
    product = identity.astype(complex)
    for n in range(system.steps):
        total = total + own[n] @ product
        product = carry[n] @ product
    start = np.linalg.solve((identity - product).T, total)
    sense = np.empty((system.steps + 1, network.states), dtype=complex)
    sense[system.steps] = start
    for n in range(system.steps - 1, -1, -1):
        sense[n] = own[n] + carry[n].T @ sense[n + 1]
    return sense


@dataclass
class NoiseSource:
    """White noise of one-sided density density[n] (A^2/Hz or V^2/Hz) entering the states as
    vector per unit source. A termination names its port, since the load's own noise is left out
    of a noise figure."""
    name: str
    vector: np.ndarray
    density: np.ndarray
    port: int = -1


def noise_sources(system, switch_density_per_siemens, gate_noise, gate_coupling, frequency):
    """Every noise source of the model.

    switch_density_per_siemens: a closed switch's current noise over its conductance (.noise);
    each switch then makes that times its G(t). gate_noise: driver noise voltage on a gate
    (V^2/Hz), reaching the bus and layer nodes through gate_coupling = (C_gate_bus, C_gate_layer),
    taken at the output frequency.
    """
    network = system.network
    kt4 = 4 * BOLTZMANN * network.temperature
    inverse = 1.0 / storage(network)
    steps = system.steps
    states = network.states
    sources = []
    for port in range(network.ports):
        loop = np.zeros(states)
        loop[network.current[port]] = inverse[network.current[port]]
        sources.append(NoiseSource(f"termination{port + 1}", loop, np.full(steps, kt4 * network.r_source),
                                   port))
        sources.append(NoiseSource(f"bond{port + 1}", loop, np.full(steps, kt4 * network.r_bond)))
        bus = np.zeros(states)
        bus[network.pin[port]] = inverse[network.pin[port]]
        bus[network.bus[port]] = -inverse[network.bus[port]]
        sources.append(NoiseSource(f"bus{port + 1}", bus, np.full(steps, kt4 / network.r_bus)))
    omega = 2 * np.pi * frequency
    for port in range(network.ports):
        bus_state = network.bus[port]
        for layer in range(network.layers):
            layer_state = network.layer[layer]
            across = np.zeros(states)
            across[bus_state] = inverse[bus_state]
            across[layer_state] = -inverse[layer_state]
            g = system.conductance[:, port, layer]
            sources.append(NoiseSource(f"switch{port + 1}_{layer}", across,
                                       switch_density_per_siemens * g))
            gate = np.zeros(states, dtype=complex)
            gate[bus_state] = 1j * omega * gate_coupling[0] * inverse[bus_state]
            gate[layer_state] = 1j * omega * gate_coupling[1] * inverse[layer_state]
            sources.append(NoiseSource(f"driver{port + 1}_{layer}", gate, np.full(steps, gate_noise)))
    return sources


def output_noise(system, sources, frequency, port):
    """Time-averaged one-sided noise density at port's outer end at f from every source but the
    port's own termination, and each source's share.

    For white noise of density S(tau) the average output density is
        (1/T) integral S(tau) |lambda(tau)^T b|^2 dtau,
    which counts every image frequency that the switching folds onto f.
    """
    sense = output_sensitivity(system, frequency, port)
    middle = 0.5 * (sense[:-1] + sense[1:])
    shares = {}
    for source in sources:
        if source.port == port:
            continue
        gain = middle @ source.vector
        shares[source.name] = float(np.mean(source.density * np.abs(gain) ** 2))
    return sum(shares.values()), shares


def noise_figure_db(system, sources, frequency, source_port, output_port):
    """Noise figure estimate from source_port to output_port: all output noise over the part that
    the source's own termination gives through S at the same frequency."""
    total, shares = output_noise(system, sources, frequency, output_port)
    s = s_parameters(system, frequency)[output_port, source_port]
    kt4 = 4 * BOLTZMANN * system.network.temperature
    signal_noise = kt4 * system.network.r_source * abs(s / 2) ** 2
    if signal_noise <= 0:
        raise ModelError("no transmission between the ports")
    return 10 * np.log10(total / signal_noise), shares
