"""Bias-path phase noise of the ring."""

import argparse
import math
import sys
from pathlib import Path

from agaris import jitter, measure, spice
from model import noise

OFFSETS_HZ = (100e3, 1e6)


def log(message):
    print(f"bias_noise: {message}", file=sys.stderr, flush=True)


def density_at(spectrum, at):
    """Noise density at one frequency, interpolated on log scales."""
    frequency, density = spectrum
    try:
        return float(noise.density_on([at], frequency, density ** 2)[0] ** 0.5)
    except noise.NoiseError as error:
        raise measure.MeasureError(str(error)) from None


def line_density(spectra, offset):
    """The larger density of the ring's two tail lines at one offset.

    The ring's gain is taken with both lines stepped together, so the larger density
    bounds their sum whether their noise is correlated or not.
    """
    if set(spectra) != {"tail", "band"}:
        raise measure.MeasureError(f"need the tail and band lines' spectra, not {sorted(spectra)}")
    return max(density_at(spectrum, offset) for spectrum in spectra.values())


def phase_noise_dbc(kb, density, offset):
    """Single-sideband phase noise from a tail-line density and the ring's sensitivity."""
    return 10 * math.log10(kb ** 2 * density ** 2 / (2 * offset ** 2))


def main(argv=None):
    parser = argparse.ArgumentParser(description="bias-path phase noise, an estimate from .noise and a simulated sensitivity")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--run", default=None, help="run folder")
    parser.add_argument("--band", type=int, default=8)
    args = parser.parse_args(argv)

    context = spice.Context.from_environment(args.corner)
    run_dir = Path(args.run or spice.ROOT / "runs" / f"bias_noise_{context.corner}")

    # Run the tail line's noise
    log(f"noise of the tail line at {context.corner}")
    output, folder = jitter.run_deck(context, "jitter_bias_noise", run_dir)
    tail_volts = jitter.require(spice.figures(output), "nbias_vco_v", "noise run")
    if tail_volts < 0.5:
        raise spice.SimulationError("the bias did not start in the noise run")
    filtered = jitter.read_spectrum(folder / "filtered.txt", "onoise_spectrum")
    band = jitter.read_spectrum(folder / "band.txt", "onoise_spectrum")
    unfiltered = jitter.read_spectrum(folder / "unfiltered.txt", "onoise_spectrum")

    # Step the ring's tail lines
    log(f"ring, band {args.band}, both tail lines stepped by {jitter.TAIL_STEP * 1e3:g} mV either side")
    gains = jitter.ring_gains(context, run_dir, args.band, 0.0, cases=("base", "tail"))
    kb = gains["tail"]
    if not kb > 0:
        raise measure.MeasureError(f"ring frequency does not rise with nbias_vco ({kb / 1e6:.1f} MHz/V)")

    # Print the figures
    print(f"nbias_vco_v = {tail_volts:.4f}")
    print(f"ring_band = {args.band}")
    print(f"ring_mhz = {gains['frequency'] / 1e6:.2f}")
    print(f"kb_mhz_per_v = {kb / 1e6:.1f}")
    for offset in OFFSETS_HZ:
        label = f"{offset / 1e6:g}m".replace(".", "p") if offset >= 1e6 else f"{offset / 1e3:g}k"
        density = line_density({"tail": filtered, "band": band}, offset)
        print(f"bias_sv_{label}_nv_rthz = {density_at(filtered, offset) * 1e9:.3f}")
        print(f"bias_band_sv_{label}_nv_rthz = {density_at(band, offset) * 1e9:.3f}")
        print(f"bias_unfiltered_sv_{label}_nv_rthz = {density_at(unfiltered, offset) * 1e9:.3f}")
        print(f"bias_l{label}_dbc_hz = {phase_noise_dbc(kb, density, offset):.1f}")
    log("estimate from .noise and a simulated sensitivity, schematic")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, jitter.JitterError) as error:
        sys.exit(f"bias_noise: {error}")
