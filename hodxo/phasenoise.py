import math
from dataclasses import dataclass

import numpy as np

from hodxo import MeasurementError
from hodxo import resonator

BOLTZMANN = 1.380649e-23  # J/K
ZERO_CELSIUS = 273.15  # K

# NOISE RUN
SPECTRUM = "onoise_spectrum"
CONTRIBUTION = "onoise_"
POLY_BODY = "body thermal noise"  # r3_cmc part of rppd and rhigh
SUM_TOLERANCE = 1e-6  # devices against the total

# FLICKER FIT
FLICKER_TOP = 30e3  # Hz
FIT_MISS = 0.1  # largest relative miss of the fit inside its band


# LEESON MODEL
# L(df) = 2kT(1 + F)/Po (1 + (f0/(2 QL df))^2) (1 + fc/df) is the zero-order Leeson model
# of "Integrated Circuits for Communication", lecture "MEMS Reference Oscillators", with
# the flicker factor of "RF MEMS Reference Oscillators Platform for Wireless
# Communications", equation 1.2. F already holds every core source against Rm, so the
# lecture's Rtot/Rx factor is not applied again. The thesis' kTF/(2Po) floor of
# equations 1.1 and 1.2 reads 6 dB lower and is not used.
def kelvin(celsius):
    return celsius + ZERO_CELSIUS


def loaded_q(gm, q=resonator.Q, rm=resonator.RM):
    # "RF MEMS Reference Oscillators Platform for Wireless Communications", equation 3.14,
    # with Rin + Rout = 2/gm, the pair seen from the resonator pins
    if not gm > 0:
        raise MeasurementError(f"pair transconductance of {gm} S, expected a positive value")
    return q * rm / (rm + 2 / gm)


def noise_factor(emf, temperature, rm=resonator.RM):
    return emf / (4 * BOLTZMANN * temperature * rm)


def carrier_power(motional, rm=resonator.RM):
    return motional ** 2 * rm / 2


def phase_noise_dbc(offset, factor, power, q_loaded, flicker_corner, temperature,
                    f0=resonator.F0):
    for name, value in (("offset", offset), ("carrier power", power),
                        ("loaded Q", q_loaded), ("temperature", temperature)):
        if not value > 0:
            raise MeasurementError(f"{name} of {value}, expected a positive value")
    if not factor >= 0 or not flicker_corner >= 0:
        raise MeasurementError(
            f"noise factor {factor} and flicker corner {flicker_corner} Hz must not be negative")
    floor = 2 * BOLTZMANN * temperature * (1 + factor) / power
    resonance = 1 + (f0 / (2 * q_loaded * offset)) ** 2
    flicker = 1 + flicker_corner / offset
    return 10 * math.log10(floor * resonance * flicker)


# PAIR TRANSCONDUCTANCE
def pair_gm(port_ohm):
    # The port resistance at low frequency, with the coupling capacitors open, is the two
    # source impedances in series, so it is 2/gm with gm the source transconductance
    # (gm + gmb + gds). It needs no device name inside the core.
    if not port_ohm > 0:
        raise MeasurementError(f"core port resistance of {port_ohm} ohm, expected a positive value")
    return 2 / port_ohm


# CORE NOISE
@dataclass
class CoreNoise:
    frequency: np.ndarray  # Hz
    emf: np.ndarray  # V^2/Hz, open circuit across xp-xn
    devices: dict  # V^2/Hz of each device, by its ngspice name
    poly: np.ndarray  # V^2/Hz, body thermal noise of the poly resistors

    def at(self, frequency, density=None):
        density = self.emf if density is None else density
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise MeasurementError(
                f"{frequency:g} Hz lies outside the noise sweep {self.frequency[0]:g} to "
                f"{self.frequency[-1]:g} Hz")
        return float(np.interp(frequency, self.frequency, density))

    def shares(self, frequency):
        total = self.at(frequency)
        shares = {name: self.at(frequency, density) / total
                  for name, density in self.devices.items()}
        return sorted(shares.items(), key=lambda item: (-item[1], item[0]))


def part_of_another(name, names):
    return any(name[:position] in names for position, character in enumerate(name)
               if character in "_ ")


def core_noise(names, table):
    if not names or names[0] != "frequency":
        raise MeasurementError("the noise plot has no frequency scale")
    if SPECTRUM not in names:
        raise MeasurementError(f"the noise plot has no {SPECTRUM}")
    frequency = table[0]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("noise frequencies must rise")

    # KIT TRAPS
    # A fully-on sg13_hv nfet gives negative thermal noise, so no density may fall below zero.
    contributions = [(name, row) for name, row in zip(names, table)
                     if name.startswith(CONTRIBUTION)]
    for name, row in contributions:
        if np.any(row < 0):
            low = int(np.argmin(row))
            raise MeasurementError(
                f"{name} is {row[low]:.3g} V^2/Hz at {frequency[low]:.4g} Hz, below zero")
    poly = sum((row for name, row in contributions if name.endswith(POLY_BODY)),
               np.zeros_like(frequency))
    if not np.any(poly > 0):
        raise MeasurementError("the poly resistors make no noise in the noise run")

    # DEVICE TOTALS
    # A device's parts carry its total's name followed by "_" or a space.
    emf = table[names.index(SPECTRUM)]
    totals = {name for name, _ in contributions if name != SPECTRUM}
    devices = {name[len(CONTRIBUTION):]: row for name, row in contributions
               if name != SPECTRUM and not part_of_another(name, totals)}
    summed = sum(devices.values(), np.zeros_like(frequency))
    if not np.all(emf > 0) or np.max(np.abs(summed / emf - 1)) > SUM_TOLERANCE:
        raise MeasurementError(
            f"the {len(devices)} device totals do not add up to {SPECTRUM}")
    return CoreNoise(frequency=frequency, emf=emf, devices=devices, poly=poly)


# FLICKER CORNER
def flicker_corner(frequency, emf, top=FLICKER_TOP):
    # The EMF below the top is fitted as W (1 + fc/f). At fc the flicker part equals the
    # white part, so the density is twice its white level there. The band ends well
    # below the corner of the coupling network, where the baseband EMF falls away.
    frequency = np.asarray(frequency, dtype=float)
    emf = np.asarray(emf, dtype=float)
    band = frequency <= top
    if np.count_nonzero(band) < 4:
        raise MeasurementError(f"fewer than 4 noise points below {top:g} Hz")
    density, offset = emf[band], frequency[band]

    # Each point is weighted by its own density, so the fit minimizes the relative miss.
    terms = np.column_stack([1 / density, 1 / (offset * density)])
    (white, flicker), *_ = np.linalg.lstsq(terms, np.ones_like(density), rcond=None)
    if not white > 0 or not flicker >= 0:
        raise MeasurementError(
            f"the baseband EMF below {top:g} Hz has no white level and flicker part "
            f"(fit {white:.3g} + {flicker:.3g}/f)")
    miss = np.max(np.abs((white + flicker / offset) / density - 1))
    if miss > FIT_MISS:
        raise MeasurementError(
            f"the baseband EMF below {top:g} Hz misses W (1 + fc/f) by {100 * miss:.1f} %")
    return float(flicker / white)
