"""Transmit jitter that the data and the forwarded clock share, one value a launch slot of the transmit grid."""

import math

import numpy

from model.ring import UI_S

SPECTRA = ("white", "lowpass", "sine")
BLOCK = 4096  # slots drawn at a time, so that a seed gives one sequence whatever order the slots are asked in


class TransmitJitter:
    """Delay (s, positive late) of the edge launched in slot m of the transmit grid, nominally at m UI.

    Slot m reaches the clock pad or a data pad at m UI of the model's clock-pad time, since the forwarded clock
    and the data leave through identical cells and lines. The spectra are these:

    * white: independent Gaussians of rms_s from one slot to the next;
    * lowpass: white Gaussian jitter through a first-order low pass with its corner at frequency_hz, taken once a
      slot (x[m] = a x[m - 1] + rms_s sqrt(1 - a^2) w[m], a = exp(-2 pi frequency_hz UI)), started in its
      stationary state so that every slot has rms_s;
    * sine: rms_s sqrt(2) cos(2 pi frequency_hz m UI + phase_rad), without a seed.
    """

    def __init__(self, spectrum, rms_s, frequency_hz=None, seed=1, phase_rad=0.0, ui_s=UI_S):
        if spectrum not in SPECTRA:
            raise ValueError(f"jitter spectrum {spectrum!r} is not one of {', '.join(SPECTRA)}")
        if not isinstance(rms_s, (int, float)) or not math.isfinite(rms_s) or rms_s < 0:
            raise ValueError(f"jitter rms {rms_s} must be a finite number, not negative")
        if spectrum == "white":
            if frequency_hz is not None:
                raise ValueError("white jitter takes no frequency")
        elif (not isinstance(frequency_hz, (int, float)) or not math.isfinite(frequency_hz)
              or not 0 < frequency_hz < 0.5 / ui_s):
            raise ValueError(f"{spectrum} jitter needs a frequency between 0 and {0.5e-6 / ui_s:g} MHz, "
                             f"not {frequency_hz}")
        self.spectrum = spectrum
        self.rms_s = float(rms_s)
        self.frequency_hz = frequency_hz
        self.phase_rad = phase_rad
        self.ui_s = ui_s
        self.random = numpy.random.default_rng(seed)
        self.blocks = []
        self.last = 0.0

    def _draw(self):
        white = self.random.standard_normal(BLOCK) * self.rms_s
        if self.spectrum == "white":
            return white
        pole = math.exp(-2 * math.pi * self.frequency_hz * self.ui_s)
        gain = math.sqrt(1 - pole * pole)
        values = numpy.empty(BLOCK)
        value = white[0] if not self.blocks else pole * self.last + gain * white[0]
        values[0] = value
        for index in range(1, BLOCK):
            value = pole * value + gain * white[index]
            values[index] = value
        self.last = value
        return values

    def at(self, slot):
        """Delay of the edge launched in slot (an integer, 0 or later)."""
        if not isinstance(slot, (int, numpy.integer)) or slot < 0:
            raise ValueError(f"launch slot {slot!r} must be a whole number from 0")
        if self.rms_s == 0:
            return 0.0
        if self.spectrum == "sine":
            angle = 2 * math.pi * self.frequency_hz * slot * self.ui_s + self.phase_rad
            return self.rms_s * math.sqrt(2) * math.cos(angle)
        block, offset = divmod(int(slot), BLOCK)
        while len(self.blocks) <= block:
            self.blocks.append(self._draw())
        return float(self.blocks[block][offset])
