import os
import sys

from hodxo import MeasurementError
from hodxo import phasenoise
from hodxo import resonator
from hodxo.ngspice import read_figures, read_raw
from hodxo.regulation import Simulator, noise_deck, note, regulated_point

OFFSETS = {"pn_100k_dbc": 100e3, "pn_1k_dbc": 1e3}  # Hz
SHARES = 3


def main():
    simulator = Simulator.from_environment()
    supply = float(os.environ["SIGNOFF_VDD"])
    temperature = phasenoise.kelvin(float(os.environ["SIGNOFF_TEMP"]))
    point = regulated_point(simulator, supply)

    # CORE NOISE AT THE HELD TAIL
    # ngspice has no periodic noise analysis, so this is an estimate from the core's
    # linear .noise at the regulated point.
    data = "noise.raw"
    log = simulator.run("noise", noise_deck(simulator.includes, supply, point.tail, data))
    port = read_figures(log, ["port_ohm"])["port_ohm"]
    noise = phasenoise.core_noise(*read_raw(simulator.path(data)))
    emf = noise.at(resonator.F0)
    shares = noise.shares(resonator.F0)
    for name, share in shares[:SHARES]:
        note(f"{supply:.2f} V: {100 * share:.1f} % of the EMF at f0 from {name}")
    note(f"{supply:.2f} V: {100 * noise.at(resonator.F0, noise.poly) / emf:.1f} % of the EMF "
         f"at f0 from poly resistor bodies")

    # LEESON MODEL
    gm = phasenoise.pair_gm(port)
    q_loaded = phasenoise.loaded_q(gm)
    factor = phasenoise.noise_factor(emf, temperature)
    power = phasenoise.carrier_power(point.motional)
    corner = phasenoise.flicker_corner(noise.frequency, noise.emf)
    note(f"{supply:.2f} V: port {port:.2f} ohm at low frequency, 1 + F {1 + factor:.3f}, "
         f"motional {point.motional * 1e6:.1f} uA")

    for name, offset in OFFSETS.items():
        level = phasenoise.phase_noise_dbc(offset, factor, power, q_loaded, corner, temperature)
        print(f"{name} = {level:.3f}")
    print(f"noise_factor = {factor:.4f}")
    print(f"po_uw = {power * 1e6:.4f}")
    print(f"q_loaded = {q_loaded:.2f}")
    print(f"flicker_corner_hz = {corner:.1f}")
    print(f"tail_ua = {point.tail * 1e6:.4f}")
    print(f"motional_ua = {point.motional * 1e6:.2f}")
    print(f"gm_ms = {gm * 1e3:.4f}")
    print(f"emf_v2_hz = {emf:.4g}")
    for rank, (_, share) in enumerate(shares[:SHARES], start=1):
        print(f"share_{rank}_pct = {100 * share:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as failure:
        sys.exit(f"phasenoise: {failure}")
