"""Switch conductance of every switch in every sub-interval of one revolution."""
from dataclasses import dataclass

import numpy as np

from .network import ModelError

SAMPLES_PER_STEP = 4


@dataclass
class PulseResponse:
    """G(t) of one switch behind its driver and gate line, over one input pulse.

    rise and fall are the times at which the driver's input crosses VDD/2.
    """
    time: np.ndarray
    conductance: np.ndarray
    rise: float
    fall: float

    def __post_init__(self):
        self.time = np.asarray(self.time, dtype=float)
        self.conductance = np.clip(np.asarray(self.conductance, dtype=float), 0.0, None)
        if self.time.ndim != 1 or self.time.shape != self.conductance.shape or self.time.size < 2:
            raise ModelError("pulse response needs matching time and conductance vectors")
        if np.any(np.diff(self.time) <= 0):
            raise ModelError("pulse response time must increase")
        if not self.time[0] < self.rise < self.fall < self.time[-1]:
            raise ModelError("pulse response must hold the whole input pulse")
        above = np.flatnonzero(self.conductance >= 0.5 * self.conductance.max())
        if above.size == 0 or self.conductance.max() <= 0 or np.any(np.diff(above) != 1):
            raise ModelError("pulse response is not one conductance pulse")
        self.turn_on = self.time[above[0]] - self.rise
        self.turn_off = self.time[above[-1]] - self.fall

    def at(self, since_rise, width):
        """G at since_rise after the input's rise, for an input pulse of the given width.

        Up to the middle of the conductance pulse G follows the rise, after it the fall, so each
        edge keeps the shape that the driver gives it while the width comes from the whole
        circuit. The driver's delay puts that middle well after the input's own middle.
        """
        middle = 0.5 * (self.turn_on + width + self.turn_off)
        rising = since_rise < middle
        shifted = np.where(rising, self.rise + since_rise, self.fall + since_rise - width)
        return np.interp(shifted, self.time, self.conductance, left=0.0, right=0.0)

    def closed(self, width):
        """G in the middle of the conductance pulse."""
        middle = 0.5 * (self.turn_on + width + self.turn_off)
        return float(self.at(np.array([middle]), width)[0])


def ideal_response(resistance, width, edge=0.0):
    """A switch that is 1/R while its pulse is high, ramped linearly over edge around each crossing."""
    ramp = max(edge, 1e-15) / 2
    time = np.array([-1e-9, -ramp, ramp, width - ramp, width + ramp, width + 1e-9])
    conductance = np.array([0, 0, 1, 1, 0, 0]) / resistance
    return PulseResponse(time, conductance, 0.0, width)


def schedule(rotation, responses, rises, falls, steps):
    """G[n, port, layer], each sub-interval's mean conductance over one revolution.

    responses[port] is that row's pulse response; rises[j] and falls[j] are the times at which
    pulse P<j> crosses VDD/2, modulo the revolution. The rotation's phase map picks each switch's
    pulse.
    """
    ports, layers, period = rotation.ports, rotation.layers, rotation.period
    if len(responses) != ports or len(rises) != layers or len(falls) != layers:
        raise ModelError(f"need {ports} row responses and {layers} pulse times")
    step = period / steps
    offsets = (np.arange(SAMPLES_PER_STEP) + 0.5) / SAMPLES_PER_STEP
    time = step * (np.arange(steps)[:, None] + offsets[None, :])
    result = np.zeros((steps, ports, layers))
    for port in range(ports):
        for layer in range(layers):
            pulse = rotation.pulse_of(port, layer)
            width = (falls[pulse] - rises[pulse]) % period
            since = (time - rises[pulse] + period / 4) % period - period / 4
            result[:, port, layer] = responses[port].at(since, width).mean(axis=1)
    return result
