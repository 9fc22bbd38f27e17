import rfmeas

EMF = 1.0  # the AC source's magnitude in sweep.sp
CENTRE = 2.45e9


def measure(run):
    ac = rfmeas.read_wrdata(run / "sweep_ac.txt", min_rows=61)
    noise = rfmeas.read_wrdata(run / "sweep_noise.txt", min_rows=61)

    gain = rfmeas.gain_db(ac["v(out)"], EMF)
    s11 = rfmeas.db20(rfmeas.reflection(ac["v(rfin)"], EMF))
    nf = rfmeas.noise_figure_db(noise["inoise_spectrum"])

    # CENTRE OF THE BAND
    centre = rfmeas.in_band(ac.scale, CENTRE, CENTRE)
    noise_centre = rfmeas.in_band(noise.scale, CENTRE, CENTRE)
    if centre.sum() != 1 or noise_centre.sum() != 1:
        raise rfmeas.MeasureError("sweep: 2.45 GHz is not a point of both sweeps")

    # WORST OF THE BAND
    band = rfmeas.in_band(ac.scale)
    noise_band = rfmeas.in_band(noise.scale)
    gain_worst, _ = rfmeas.worst(gain[band], ac.scale[band], "min")
    nf_worst, _ = rfmeas.worst(nf[noise_band], noise.scale[noise_band], "max")
    s11_worst, _ = rfmeas.worst(s11[band], ac.scale[band], "max")

    return {
        "gain_centre_db": float(gain[centre][0]),
        "nf_centre_db": float(nf[noise_centre][0]),
        "s11_centre_db": float(s11[centre][0]),
        "gain_db": gain_worst,
        "nf_db": nf_worst,
        "s11_db": s11_worst,
    }


if __name__ == "__main__":
    rfmeas.run_post(measure, "sweep_post")
