"""Bias-path phase noise of the ring."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from agaris import measure, spice

OFFSETS_HZ = (100e3, 1e6)
TAIL_UNITS = 76
NBIAS_UNITS = 440


def log(message):
    print(f"bias_noise: {message}", file=sys.stderr, flush=True)


def noise_deck():
    """The bias block with fast low and its real loads, .noise at nbias_vco and at the unfiltered line."""
    return f"""
vdd vdd 0 {{vdd}}

* static controls through a driver resistance
ven en_drive 0 {{vdd}}
ren en_drive en 1k
vfast fast_drive 0 0
rfast fast_drive fast 1k

xbias en fast nbias_vco nbias pbias vdd 0 bias

* gates of the ring's tail units and of the nbias consumers
xtail tail nbias_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult={TAIL_UNITS} m={TAIL_UNITS} ad=1.16 as=1.16 pd=8.58 ps=8.58
vtail tail 0 0.3
xconsumer consumer nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 mult={NBIAS_UNITS} m={NBIAS_UNITS} ad=0.58 as=0.58 pd=4.58 ps=4.58
vconsumer consumer 0 0.5
cw_nbias_vco nbias_vco 0 12f
cw_nbias nbias 0 60f

* input reference for .noise, only the output density is used
vac_ref ac_ref 0 dc 0 ac 1
rac_ref ac_ref 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let tail_v = v(nbias_vco)
echo "nbias_vco_v = $&tail_v"
noise v(nbias_vco) vac_ref dec 20 1k 100meg
setplot noise1
wrdata filtered.txt onoise_spectrum
noise v(xbias.vco_ref) vac_ref dec 20 1k 100meg
setplot noise3
wrdata unfiltered.txt onoise_spectrum
.endc
.end
"""


def ring_deck(tail_volts, band):
    """The real ring with vi and vp at vmid and its tail line held at tail_volts."""
    bits = "\n".join(f"vband{bit} band{bit} 0 {'{vdd}' if (band >> bit) & 1 else '0'}" for bit in range(4))
    return f"""
vdd vdd 0 {{vdd}}
vring_supply ring_supply 0 {{vdd}}

* bias for nbias, its own tail line left on its filter
ven en_drive 0 {{vdd}}
ren en_drive en 1k
vfast fast_drive 0 0
rfast fast_drive fast 1k
xbias en fast bias_tail nbias pbias vdd 0 bias
xvmid nbias en fast vmid vpre_lo vpre_hi iref vdd 0 vmid
cw_nbias nbias 0 60f
cw_vmid vmid 0 30f

* tail line held at the test level
vtail nbias_vco 0 {tail_volts:.6f}

* control inputs at balance
vvi vi vmid 0
vvp vp vmid 0
{bits}

xvco vi vp band3 band2 band1 band0 nbias_vco ck_p ck_n dv_p dv_n ring_supply 0 vco
xoutbuf ck_p ck_n clk_p clk_n nbias vdd 0 outbuf
xdiv2 dv_p dv_n q_p q_n nbias vdd 0 div2
cload_p clk_p 0 150f
cload_n clk_n 0 150f
cw_ck_p ck_p 0 10f
cw_ck_n ck_n 0 10f
cw_dv_p dv_p 0 10f
cw_dv_n dv_n 0 10f
cw_q_p q_p 0 4f
cw_q_n q_n 0 4f

* kick the ring off balance
.ic v(ck_p)={{vdd}} v(ck_n)={{vdd-0.4}}
.options method=trap
.tran 10p 40n 8n 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata ring.txt v(ck_p) v(ck_n)
.endc
.end
"""


def read_spectrum(path):
    """Frequency and noise density (V/rtHz) from a wrdata file of onoise_spectrum."""
    rows = np.loadtxt(path, skiprows=1)
    if rows.ndim != 2 or rows.shape[0] < 10:
        raise measure.MeasureError(f"{path}: too few noise points")
    frequency, density = rows[:, 0], rows[:, 1]
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise measure.MeasureError(f"{path}: noise density is not positive and finite")
    return frequency, density


def density_at(frequency, density, at):
    """Noise density at one frequency, interpolated on log scales."""
    if not frequency[0] <= at <= frequency[-1]:
        raise measure.MeasureError(f"{at:g} Hz lies outside the noise sweep")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))


def ring_frequency(context, run_dir, tail_volts, band, name):
    log(f"ring, band {band}, nbias_vco at {tail_volts * 1e3:.1f} mV")
    spice.run(context, ring_deck(tail_volts, band), run_dir / name, name)
    data = measure.read_wrdata(run_dir / name / "ring.txt")
    return measure.frequency(data["time"], data["v(ck_p)"] - data["v(ck_n)"], 0.0, skip=2)


def phase_noise_dbc(kb, density, offset):
    """Single-sideband phase noise from a tail-line density and the ring's sensitivity."""
    return 10 * math.log10(kb ** 2 * density ** 2 / (2 * offset ** 2))


def main(argv=None):
    parser = argparse.ArgumentParser(description="bias-path phase noise, an estimate from .noise and a simulated sensitivity")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--run", default=None, help="run folder")
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--step", type=float, default=0.005, help="nbias_vco step either side, V")
    args = parser.parse_args(argv)

    context = spice.Context.from_environment(args.corner)
    run_dir = Path(args.run or spice.ROOT / "runs" / f"bias_noise_{context.corner}")

    # Noise on the tail line
    log(f"noise of the tail line at {context.corner}")
    log_text = spice.run(context, noise_deck(), run_dir / "noise", "noise")
    found = spice.figures(log_text)
    if "nbias_vco_v" not in found or found["nbias_vco_v"] < 0.5:
        raise spice.SimulationError("the bias did not start in the noise run")
    tail_volts = found["nbias_vco_v"]
    filtered = read_spectrum(run_dir / "noise" / "filtered.txt")
    unfiltered = read_spectrum(run_dir / "noise" / "unfiltered.txt")

    # Sensitivity of the ring to its tail line
    low = ring_frequency(context, run_dir, tail_volts - args.step, args.band, "ring_low")
    centre = ring_frequency(context, run_dir, tail_volts, args.band, "ring_centre")
    high = ring_frequency(context, run_dir, tail_volts + args.step, args.band, "ring_high")
    if not low < centre < high:
        raise measure.MeasureError(f"ring frequency is not monotonic in nbias_vco: {low:g}, {centre:g}, {high:g} Hz")
    kb = (high - low) / (2 * args.step)

    # Report
    print(f"nbias_vco_v = {tail_volts:.4f}")
    print(f"ring_band = {args.band}")
    print(f"ring_mhz = {centre / 1e6:.2f}")
    print(f"kb_mhz_per_v = {kb / 1e6:.1f}")
    for offset in OFFSETS_HZ:
        label = f"{offset / 1e6:g}m".replace(".", "p") if offset >= 1e6 else f"{offset / 1e3:g}k"
        density = density_at(*filtered, offset)
        print(f"bias_sv_{label}_nv_rthz = {density * 1e9:.3f}")
        print(f"bias_unfiltered_sv_{label}_nv_rthz = {density_at(*unfiltered, offset) * 1e9:.3f}")
        print(f"bias_l{label}_dbc_hz = {phase_noise_dbc(kb, density, offset):.1f}")
    log("estimate from .noise and a simulated sensitivity, schematic")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"bias_noise: {error}")
