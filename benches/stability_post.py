import numpy as np

import rfmeas

EMF = 1.0  # the AC sources' magnitude in stability.sp


def measure(run):
    fed1 = rfmeas.read_wrdata(run / "port1_fed.txt")
    fed2 = rfmeas.read_wrdata(run / "port2_fed.txt")
    if fed1.scale.shape != fed2.scale.shape or not np.allclose(fed1.scale, fed2.scale, rtol=1e-9):
        raise rfmeas.MeasureError("the two port runs have different frequencies")

    network = rfmeas.two_port(fed1.scale, fed1["v(rfin)"], fed1["v(out_port)"],
                              fed2["v(rfin)"], fed2["v(out_port)"], emf=EMF)
    mu_min, mu_freq = rfmeas.worst(rfmeas.mu(network), fed1.scale, "min")
    return {"mu_min": mu_min, "mu_ghz": mu_freq / 1e9}


if __name__ == "__main__":
    rfmeas.run_post(measure, "stability_post")
