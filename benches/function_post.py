import rfmeas

# f0 and tone_start of function.sp
FREQUENCY = 2.45e9
TONE_START = 3.5e-6
CYCLES = 100

# The input match rings for a few ns after the tone starts, so the window opens 15 ns late.
SETTLE = 15e-9


def measure(run):
    wave = rfmeas.read_wrdata(run / "function_out.txt")
    start = TONE_START + SETTLE

    output = rfmeas.tone_amplitude(wave.scale, wave["v(out)"], FREQUENCY, start, CYCLES)
    emf = rfmeas.tone_amplitude(wave.scale, wave["v(rf_emf)"], FREQUENCY, start, CYCLES)
    return {"gain_db": rfmeas.gain_db(output, emf), "out_mv": output * 1e3}


if __name__ == "__main__":
    rfmeas.run_post(measure, "function_post")
