import rfmeas

EMF = 1.0  # the AC source's magnitude in rf.sp


def measure(run):
    ac = rfmeas.read_wrdata(run / "rf_ac.txt")
    noise = rfmeas.read_wrdata(run / "rf_noise.txt")

    band = rfmeas.in_band(ac.scale)
    freq = ac.scale[band]
    gain = rfmeas.gain_db(ac["v(out)"][band], EMF)
    s11 = rfmeas.db20(rfmeas.reflection(ac["v(rfin)"][band], EMF))

    noise_band = rfmeas.in_band(noise.scale)
    nf = rfmeas.noise_figure_db(noise["inoise_spectrum"][noise_band])

    gain_worst, gain_freq = rfmeas.worst(gain, freq, "min")
    nf_worst, nf_freq = rfmeas.worst(nf, noise.scale[noise_band], "max")
    s11_worst, s11_freq = rfmeas.worst(s11, freq, "max")

    # DEVICE NOISE
    netlist = rfmeas.read_netlist(run / "run.sp", run / "cells.spice")
    shares = rfmeas.noise_shares(run / "noise_devices.raw", netlist)

    figures = {
        "gain_db": gain_worst,
        "gain_ghz": gain_freq / 1e9,
        "nf_db": nf_worst,
        "nf_ghz": nf_freq / 1e9,
        "s11_db": s11_worst,
        "s11_ghz": s11_freq / 1e9,
    }
    figures.update({f"noise_{name}_pct": value for name, value in shares.items()})
    return figures


if __name__ == "__main__":
    rfmeas.run_post(measure, "rf_post")
