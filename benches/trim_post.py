import rfmeas

EMF = 1.0  # the AC source's magnitude in trim.sp
CENTRE = 2.45e9
CODES = ("00", "01", "10", "11")


def measure(run):
    figures = {}
    for code in CODES:
        ac = rfmeas.read_wrdata(run / f"trim_ac_{code}.txt")
        noise = rfmeas.read_wrdata(run / f"trim_noise_{code}.txt")
        at = rfmeas.in_band(ac.scale, CENTRE, CENTRE)
        noise_at = rfmeas.in_band(noise.scale, CENTRE, CENTRE)
        if at.sum() != 1 or noise_at.sum() != 1:
            raise rfmeas.MeasureError(f"trim code {code}: 2.45 GHz is not a point of both sweeps")
        figures[f"gain_code{code}_db"] = float(rfmeas.gain_db(ac["v(out)"][at], EMF)[0])
        figures[f"s11_code{code}_db"] = float(rfmeas.db20(rfmeas.reflection(ac["v(rfin)"][at], EMF))[0])
        figures[f"nf_code{code}_db"] = float(rfmeas.noise_figure_db(noise["inoise_spectrum"][noise_at])[0])
    return figures


if __name__ == "__main__":
    rfmeas.run_post(measure, "trim_post")
