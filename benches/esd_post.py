import rfmeas

EMF = 1.0  # the AC source's magnitude in esd.sp
Z0 = 50.0


def network(run, name):
    ac = rfmeas.read_wrdata(run / f"{name}_ac.txt")
    noise = rfmeas.read_wrdata(run / f"{name}_noise.txt")

    band = rfmeas.in_band(ac.scale)
    freq = ac.scale[band]
    loss = -rfmeas.db20(2 * ac["v(port2)"][band] / EMF)

    noise_band = rfmeas.in_band(noise.scale)
    nf = rfmeas.noise_figure_db(noise["inoise_spectrum"][noise_band])

    # the network hangs on the line, so its admittance is the pad's less port 2's 1/z0
    gamma = rfmeas.reflection(ac["v(pad)"][band], EMF)
    admittance = (1 - gamma) / (1 + gamma) / Z0 - 1 / Z0

    return (rfmeas.worst(loss, freq, "max"),
            rfmeas.worst(nf, noise.scale[noise_band], "max")[0],
            rfmeas.worst(abs(admittance.imag) * 1e3, freq, "max")[0])


def measure(run):
    (loss, loss_freq), nf, susceptance = network(run, "lcd")
    (conv_loss, _), conv_nf, conv_susceptance = network(run, "conv")
    return {
        "il_db": loss,
        "il_ghz": loss_freq / 1e9,
        "nf_db": nf,
        "conv_il_db": conv_loss,
        "conv_nf_db": conv_nf,
        "pad_b_ms": susceptance,
        "conv_pad_b_ms": conv_susceptance,
    }


if __name__ == "__main__":
    rfmeas.run_post(measure, "esd_post")
