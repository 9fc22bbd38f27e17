import os
import sys
from pathlib import Path

import numpy as np

import rfmeas

EMF = 1.0  # the AC sources' magnitude in stability.sp


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    fed1 = rfmeas.read_wrdata(run / "port1_fed.txt")
    fed2 = rfmeas.read_wrdata(run / "port2_fed.txt")
    if not np.allclose(fed1.scale, fed2.scale, rtol=1e-9):
        raise rfmeas.MeasureError("the two port runs have different frequencies")

    network = rfmeas.two_port(fed1.scale, fed1["v(rfin)"], fed1["v(out_port)"],
                              fed2["v(rfin)"], fed2["v(out_port)"], emf=EMF)
    mu_min, mu_freq = rfmeas.worst(rfmeas.mu(network), fed1.scale, "min")

    print(f"mu_min = {mu_min:.4f}")
    print(f"mu_ghz = {mu_freq / 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (rfmeas.MeasureError, KeyError) as error:
        sys.exit(f"stability_post: {error}")
