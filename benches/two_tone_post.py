import math

import rfmeas
from rfmeas.intercept import available_dbm, input_intercept_dbm, two_tone_products

# two_tone.sp
TONE_LOW, TONE_HIGH = 2.44e9, 2.45e9
SETTLE = 30e-9
LEVELS = 3
TONE_BALANCE_DB = 0.05  # the two EMFs are set equal in the deck


def level(run, index):
    wave = rfmeas.read_wrdata(run / f"two_tone_{index}.txt")
    output = two_tone_products(wave.scale, wave["v(out)"], TONE_LOW, TONE_HIGH, SETTLE)
    source = two_tone_products(wave.scale, wave["v(rf_emf)"], TONE_LOW, TONE_HIGH, SETTLE)

    # TONE POWER
    low_dbm, high_dbm = available_dbm(source["low"]), available_dbm(source["high"])
    if abs(low_dbm - high_dbm) > TONE_BALANCE_DB:
        raise rfmeas.MeasureError(f"level {index}: the tones are {low_dbm:.3f} and {high_dbm:.3f} dBm, not equal")
    tone_dbm = (low_dbm + high_dbm) / 2

    # INTERCEPT AND PRODUCTS
    iip3 = input_intercept_dbm(tone_dbm, output)
    im3_dbc = max(20 * math.log10(output["im3_low"] / output["low"]),
                  20 * math.log10(output["im3_high"] / output["high"]))
    im3_dbv = 20 * math.log10(max(output["im3_low"], output["im3_high"]))
    return tone_dbm, iip3, im3_dbc, im3_dbv


def measure(run):
    levels = [level(run, index) for index in range(LEVELS)]
    figures = {"iip3_dbm": levels[0][1]}
    for number, (tone_dbm, iip3, im3_dbc, _) in enumerate(levels, 1):
        figures[f"tone_{number}_dbm"] = tone_dbm
        figures[f"iip3_{number}_dbm"] = iip3
        figures[f"im3_{number}_dbc"] = im3_dbc

    # SLOPES
    # The worse product against the tone level from each level to the next, 3 dB/dB while it is third order
    for number, (lower, upper) in enumerate(zip(levels, levels[1:]), 1):
        figures[f"im3_slope_{number}"] = (upper[3] - lower[3]) / (upper[0] - lower[0])
    return figures


if __name__ == "__main__":
    rfmeas.run_post(measure, "two_tone_post")
