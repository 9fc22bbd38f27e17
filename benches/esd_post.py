import os
import sys
from pathlib import Path

import rfmeas

EMF = 1.0  # the AC source's magnitude in esd.sp
Z0 = 50.0


def network(run, name):
    ac = rfmeas.read_wrdata(run / f"{name}_ac.txt")
    noise = rfmeas.read_wrdata(run / f"{name}_noise.txt")

    band = rfmeas.in_band(ac.scale)
    s21 = 2 * ac["v(port2)"][band] / EMF
    loss = -rfmeas.db20(s21)
    loss_worst, loss_freq = rfmeas.worst(loss, ac.scale[band], "max")

    noise_band = rfmeas.in_band(noise.scale)
    nf = rfmeas.noise_figure_db(noise["inoise_spectrum"][noise_band])
    nf_worst, _ = rfmeas.worst(nf, noise.scale[noise_band], "max")

    # the network hangs on the line, so its admittance is the pad's less port 2's 1/z0
    gamma = rfmeas.reflection(ac["v(pad)"][band], EMF)
    admittance = (1 - gamma) / (1 + gamma) / Z0 - 1 / Z0
    susceptance_ms, _ = rfmeas.worst(abs(admittance.imag) * 1e3, ac.scale[band], "max")
    return loss_worst, loss_freq, nf_worst, susceptance_ms


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    il, il_freq, nf, susceptance = network(run, "lcd")
    conv_il, _, conv_nf, conv_susceptance = network(run, "conv")

    print(f"il_db = {il:.4f}")
    print(f"il_ghz = {il_freq / 1e9:.3f}")
    print(f"nf_db = {nf:.4f}")
    print(f"conv_il_db = {conv_il:.4f}")
    print(f"conv_nf_db = {conv_nf:.4f}")
    print(f"pad_b_ms = {susceptance:.4f}")
    print(f"conv_pad_b_ms = {conv_susceptance:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (rfmeas.MeasureError, KeyError) as error:
        sys.exit(f"esd_post: {error}")
