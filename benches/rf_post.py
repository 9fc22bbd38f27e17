import os
import sys
from pathlib import Path

import rfmeas

EMF = 1.0  # the AC source's magnitude in rf.sp


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    ac = rfmeas.read_wrdata(run / "rf_ac.txt")
    noise = rfmeas.read_wrdata(run / "rf_noise.txt")

    band = rfmeas.in_band(ac.scale)
    freq = ac.scale[band]
    gain = rfmeas.gain_db(ac["v(out)"][band], EMF)
    s11 = rfmeas.db20(rfmeas.reflection(ac["v(rfin)"][band], EMF))

    noise_band = rfmeas.in_band(noise.scale)
    nf = rfmeas.noise_figure_db(noise["inoise_spectrum"][noise_band])

    gain_worst, gain_freq = rfmeas.worst(gain, freq, "min")
    s11_worst, s11_freq = rfmeas.worst(s11, freq, "max")
    nf_worst, nf_freq = rfmeas.worst(nf, noise.scale[noise_band], "max")

    print(f"gain_db = {gain_worst:.4f}")
    print(f"gain_ghz = {gain_freq / 1e9:.3f}")
    print(f"nf_db = {nf_worst:.4f}")
    print(f"nf_ghz = {nf_freq / 1e9:.3f}")
    print(f"s11_db = {s11_worst:.4f}")
    print(f"s11_ghz = {s11_freq / 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (rfmeas.MeasureError, KeyError) as error:
        sys.exit(f"rf_post: {error}")
