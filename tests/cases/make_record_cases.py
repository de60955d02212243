"""Writes the input files in tests/cases for the model record tests."""
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
NOTE = "Written by tests/cases/make_record_cases.py. Edit the script, not this file."
FIRST_LINE = "* fitted at tt_3v3_27c, trim code 16"

# KNOWN SPECTRUM
# 1e-14 V2/Hz white and 1e-12 V2 of 1/f at 1 Hz, so the corner is at 100 Hz.
WHITE = 1e-14
FLICKER = 1e-12
FREQUENCIES_HZ = [10 ** (step / 10) for step in range(61)]


def density(frequency):
    return math.sqrt(WHITE + FLICKER / frequency)


def replaced(lines, index, text):
    changed = list(lines)
    changed[index] = text
    return changed


def card_cases():
    parameters = ["+ ln_white=3.6e-14", "+ ln_flicker=1e-12", "+ ln_r1=11117.62944", "+ trim_unit=305.7079373"]
    good = [FIRST_LINE, f"* {NOTE}", ".model captwin_fit captwin_model", *parameters]
    cases = {"record_card_good.lib": good}

    # The card's own first line goes first, so these notes sit on the second.
    cases["record_card_no_first_line.lib"] = [f"* {NOTE}", *good[2:]]
    cases["record_card_code_range.lib"] = replaced(good, 0, "* fitted at tt_3v3_27c, trim code 32")
    cases["record_card_other_model.lib"] = replaced(good, 2, ".model captwin_fit captwin_other")
    cases["record_card_unknown.lib"] = replaced(good, 5, "+ ln_rl=11117.62944")
    cases["record_card_suffix.lib"] = replaced(good, 5, "+ ln_r1=11.11762944k")
    cases["record_card_duplicate.lib"] = replaced(good, 6, "+ ln_r1=305.7079373")
    cases["record_card_no_flicker.lib"] = good[:4] + good[5:]
    cases["record_card_stray_line.lib"] = good + ["nref vdd 0 vref vdd 0 0 0 0 0 captwin_fit"]
    return {name: "\n".join(lines) + "\n" for name, lines in cases.items()}


def spectrum_lines(frequencies):
    # ngspice's wrdata layout, in its own precision
    return [" frequency onoise_spectrum"] + [f" {frequency:.8e} {density(frequency):.8e}" for frequency in frequencies]


def noise_cases():
    ascending = spectrum_lines(FREQUENCIES_HZ)
    cases = {
        "record_noise_ascending.txt": ascending,
        "record_noise_descending.txt": spectrum_lines(reversed(FREQUENCIES_HZ)),
        "record_noise_to_1khz.txt": spectrum_lines(FREQUENCIES_HZ[:31]),
        "record_noise_garbled.txt": replaced(ascending, 20, " 7.94328235e+01 1.1e-0x"),
        "record_noise_short_line.txt": replaced(ascending, 20, " 7.94328235e+01"),
        "record_noise_duplicate.txt": replaced(ascending, 21, ascending[20]),
        "record_noise_zero.txt": replaced(ascending, 20, " 7.94328235e+01 0.00000000e+00"),
        "record_noise_other_vector.txt": replaced(ascending, 0, " frequency inoise_spectrum"),
    }
    return {name: f"# {NOTE}\n" + "\n".join(lines) + "\n" for name, lines in cases.items()}


def main():
    for name, text in (card_cases() | noise_cases()).items():
        (HERE / name).write_text(text, encoding="utf-8")


if __name__ == "__main__":
    main()
