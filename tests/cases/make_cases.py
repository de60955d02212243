"""Writes the input files in tests/cases for the pick_trim, box_tc, trim bench and model bench tests."""
import random
from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = "# Written by tests/cases/make_cases.py. Edit the script, not this file.\n"
TRIM_COLUMNS = "# code vref_volts\n"
TC_COLUMNS = "# temp_c vref_volts\n"
CODES = list(range(32))
TEMPS_C = list(range(0, 71, 10))


def trim_lines(vref_of_code, order=CODES):
    return [f"{code} {vref_of_code(code):.6f}" for code in order]


def tc_lines(vref_of_temp, order=TEMPS_C):
    return [f"{temp} {vref_of_temp(temp):.6f}" for temp in order]


def replaced(lines, index, text):
    changed = list(lines)
    changed[index] = text
    return changed


def text_of(columns, lines):
    return HEADER + columns + "".join(line + "\n" for line in lines)


def trim_cases():
    shuffle = random.Random(7)
    shuffled = list(CODES)
    shuffle.shuffle(shuffled)
    cases = {}

    # LINEAR SWEEP
    # Code 16 is 0.3 mV high and code 15 is 2.8 mV low.
    def linear(code):
        return 1.1507 + code * 3.1e-3

    ascending = trim_lines(linear)
    cases["trim_linear_ascending.txt"] = ascending
    descending = []
    for line in trim_lines(linear, reversed(CODES)):
        descending.append(line)
        if line.startswith("16 "):
            descending += ["", "# middle of the range", ""]
    cases["trim_linear_descending.txt"] = descending
    cases["trim_linear_shuffled.txt"] = trim_lines(linear, shuffled)

    # NEAREST BELOW AND ABOVE
    # Code 12 is 2.1 mV low and code 13 is 4.4 mV high.
    def below(code):
        return 1.2 - 2.1e-3 + (code - 12) * 6.5e-3

    # Code 20 is 1.8 mV high and code 19 is 4.7 mV low.
    def above(code):
        return 1.2 + 1.8e-3 + (code - 20) * 6.5e-3

    cases["trim_below_ascending.txt"] = trim_lines(below)
    cases["trim_below_descending.txt"] = trim_lines(below, reversed(CODES))
    cases["trim_above_ascending.txt"] = trim_lines(above)
    cases["trim_above_descending.txt"] = trim_lines(above, reversed(CODES))

    # A 4 mV drop at the major carry puts code 17 (+1.7 mV) first above the target,
    # while code 15 (-0.5 mV) is nearest.
    def carry(code):
        return 1.1530 + code * 3.1e-3 - (4e-3 if code >= 16 else 0.0)

    cases["trim_nonmonotonic.txt"] = trim_lines(carry)

    # Powers of two keep these values exact, so codes 11 and 12 tie at a target of 1.21875 V.
    def tie(code):
        return 0.5 + code * 0.0625

    cases["trim_tie_ascending.txt"] = trim_lines(tie)
    cases["trim_tie_descending.txt"] = trim_lines(tie, reversed(CODES))

    # BROKEN SWEEPS
    cases["trim_bad_columns.txt"] = replaced(ascending, 9, "9 1.178600 0.1")
    cases["trim_bad_number.txt"] = replaced(ascending, 9, "9 1.17x")
    cases["trim_nan.txt"] = replaced(ascending, 9, "9 nan")
    cases["trim_bad_code.txt"] = replaced(ascending, 31, "32 1.246800")
    cases["trim_negative_code.txt"] = replaced(ascending, 0, "-1 1.150700")
    cases["trim_fraction_code.txt"] = replaced(ascending, 9, "9.0 1.178600")
    cases["trim_duplicate_code.txt"] = replaced(ascending, 8, "7 1.175500")
    cases["trim_missing_code.txt"] = ascending[:-1]
    return {name: text_of(TRIM_COLUMNS, lines) for name, lines in cases.items()}


def tc_cases():
    shuffle = random.Random(7)
    shuffled = list(TEMPS_C)
    shuffle.shuffle(shuffled)
    cases = {}

    # PARABOLA
    # The vertex at 42 C gives a single highest reading (40 C) and a single lowest (0 C).
    def parabola(temp):
        return 1.2 - 2e-6 * (temp - 42) ** 2

    ascending = tc_lines(parabola)
    cases["tc_parabola_ascending.txt"] = ascending
    cases["tc_parabola_descending.txt"] = tc_lines(parabola, reversed(TEMPS_C))

    # LINES
    cases["tc_line_rising.txt"] = tc_lines(lambda temp: 1.2 + 50e-6 * (temp - 27), shuffled)
    cases["tc_line_falling.txt"] = tc_lines(lambda temp: 1.2 - 50e-6 * (temp - 27))

    # BROKEN READINGS
    cases["tc_bad_columns.txt"] = replaced(ascending, 3, "30")
    cases["tc_bad_number.txt"] = replaced(ascending, 3, "30 1.2e")
    cases["tc_duplicate_temp.txt"] = replaced(ascending, 4, "30 1.199992")
    cases["tc_two_temps.txt"] = ascending[2:4]
    cases["tc_no_27.txt"] = ascending[3:]
    return {name: text_of(TC_COLUMNS, lines) for name, lines in cases.items()}


def model_cases():
    cases = {}

    # MODEL AGAINST CIRCUIT, in the model bench's wrdata layout
    def comparison(difference_of_temp, order=TEMPS_C):
        lines = [" temp-sweep v(model) v(circuit)"]
        for temp in order:
            circuit = 1.2 + 20e-6 * (temp - 35)
            lines.append(f" {temp:.10e} {circuit + difference_of_temp(temp):.10e} {circuit:.10e}")
        return lines

    # 0.75 mV high at 70 C, 0.30 mV elsewhere
    def high_at_end(temp):
        return 0.75e-3 if temp == 70 else 0.30e-3

    cases["model_high_ascending.txt"] = comparison(high_at_end)
    cases["model_high_descending.txt"] = comparison(high_at_end, list(reversed(TEMPS_C)))

    # 1.10 mV low at 40 C, 0.40 mV high elsewhere
    def low_in_middle(temp):
        return -1.10e-3 if temp == 40 else 0.40e-3

    cases["model_low_middle.txt"] = comparison(low_in_middle)
    garbled = comparison(high_at_end)
    cases["model_garbled.txt"] = replaced(garbled, 3, " 2.0000000000e+01 1.2e- 1.1997000000e+00")
    cases["model_short_line.txt"] = replaced(garbled, 3, " 2.0000000000e+01 1.1997000000e+00")
    cases["model_nan.txt"] = replaced(garbled, 3, " 2.0000000000e+01 nan 1.1997000000e+00")

    # MIRROR BLOCK, VREF crossing 1.200 V at NG = 2.046 V where the output is 5.02 uA
    def mirror(order):
        lines = [" v-sweep v(vref) i(vsense1)"]
        for step in order:
            ng = 1.9 + 0.02 * step
            lines.append(f" {ng:.10e} {1.2 + 0.95 * (ng - 2.046):.10e} {5.02e-6 + 1e-8 * (ng - 2.046):.10e}")
        return lines

    cases["mirror_rising.txt"] = mirror(range(16))
    cases["mirror_falling.txt"] = mirror(reversed(range(16)))
    cases["mirror_no_crossing.txt"] = mirror(range(5))

    # BUFFER BLOCK, VREF at 1.200 V, loads of 0 and 2 uA
    # Running: 0.4 mV offset and 50 ohm. Off: 1200 ohm to VSS.
    def block(idle, loaded, vref=1.2):
        return [" i-sweep v(vrefbuf) v(vref_in)", f" 0.0000000000e+00 {idle:.10e} {vref:.10e}",
                f" 2.0000000000e-06 {loaded:.10e} {vref:.10e}"]

    running = block(1.2004, 1.2003)
    cases["model_buffer_on.txt"] = running
    cases["model_buffer_off.txt"] = block(1e-12, -2.4e-3)
    cases["model_buffer_rising.txt"] = block(1.2003, 1.2004)
    cases["model_buffer_not_running.txt"] = block(0.0, -1e-4)
    cases["model_buffer_one_load.txt"] = running[:2]
    cases["model_buffer_other_load.txt"] = replaced(running, 2, " 1.0000000000e-06 1.2003000000e+00 1.2000000000e+00")
    cases["model_buffer_garbled.txt"] = replaced(running, 2, " 2.0000000000e-06 1.2003e+0x 1.2000000000e+00")

    # VREFBUF IN THE TRIM BENCH'S LAYOUT, the halves of a sweep from 30 C down to 0 C and up to 70 C
    # VREFBUF is 0.4 mV above VREF except at one temperature.
    below, above = [30, 20, 10, 0], [30, 40, 50, 60, 70]

    def buffered(temps, vrefbuf_of_temp):
        lines = [" temp-sweep v(vref) ic1 v(vrefbuf)"]
        for temp in temps:
            vref = 1.2 + 20e-6 * (temp - 35)
            lines.append(f" {temp:.10e} {vref:.10e} 4.9500000000e-06 {vrefbuf_of_temp(temp, vref):.10e}")
        return lines

    def offset_except(worst_temp, worst_offset):
        return lambda temp, vref: vref + (worst_offset if temp == worst_temp else 0.4e-3)

    # 0.9 mV below VREF at 10 C, in the falling half
    low = offset_except(10, -0.9e-3)
    cases["model_vrefbuf_low_0.txt"] = buffered(below, low)
    cases["model_vrefbuf_low_1.txt"] = buffered(above, low)
    # 1.7 mV above VREF at 60 C, in the rising half
    high = offset_except(60, 1.7e-3)
    cases["model_vrefbuf_high_0.txt"] = buffered(below, high)
    cases["model_vrefbuf_high_1.txt"] = buffered(above, high)

    even = offset_except(None, 0)
    cases["model_vrefbuf_garbled_0.txt"] = buffered(below, even)
    cases["model_vrefbuf_garbled_1.txt"] = replaced(buffered(above, even), 2, " 4.0000000000e+01 1.2001000000e+00 4.9500000000e-06 1.2e-")
    cases["model_vrefbuf_missing_0.txt"] = buffered(below, even)
    cases["model_vrefbuf_missing_1.txt"] = buffered([30, 40, 60, 70], even)
    cases["model_vrefbuf_split_0.txt"] = buffered(below, even)
    cases["model_vrefbuf_split_1.txt"] = buffered(above, lambda temp, vref: vref + (0.9e-3 if temp == 30 else 0.4e-3))
    cases["model_vrefbuf_stopped_0.txt"] = buffered(below, even)
    cases["model_vrefbuf_stopped_1.txt"] = buffered(above, lambda temp, vref: 0.0 if temp == 50 else vref + 0.4e-3)
    # low-power mode, VREFBUF pulled 2.4 mV below VSS by the ADC's current
    cases["model_vrefbuf_off_0.txt"] = buffered(below, lambda temp, vref: -2.4e-3)
    cases["model_vrefbuf_off_1.txt"] = buffered(above, lambda temp, vref: -2.4e-3)

    # LOW-POWER POWER-UP, the last 100 us on a 10 us grid: VREF 1.1990 V with 4 uV of ripple,
    # IC1 45 nA, VREFBUF 1 uV
    def low_power(vref=lambda step: 1.199 + (4e-6 if step % 2 else 0.0), ic1=45e-9, vrefbuf=1e-6):
        lines = [" time vref ic1 vrefbuf"]
        for step in range(11):
            lines.append(f" {1.4e-3 + step * 10e-6:.10e} {vref(step):.10e} {ic1:.10e} {vrefbuf:.10e}")
        return lines

    cases["model_lp_settled.txt"] = low_power()
    cases["model_lp_drifting.txt"] = low_power(vref=lambda step: 1.199 + step * 5e-6)
    cases["model_lp_dead.txt"] = low_power(vref=lambda step: 0.28, ic1=2e-9)
    cases["model_lp_buffer_on.txt"] = low_power(vrefbuf=1.199)
    cases["model_lp_garbled.txt"] = replaced(low_power(), 4, " 1.4300000000e-03 1.199 4.5e-08")
    return {name: HEADER + "".join(line + "\n" for line in lines) for name, lines in cases.items()}


def dc_cases():
    cases = {}

    # CODE SWEEP, in the trim bench's wrdata layout, VREF 1.1507 V + 3.1 mV a code, IC1 4.95 uA,
    # VREFBUF 0.4 mV above VREF
    def sweep(order=CODES, ic1=lambda code: 4.95e-6, offset=lambda code: 0.4e-3):
        lines = [" v-sweep v(vref) ic1 v(vrefbuf)"]
        for code in order:
            vref = 1.1507 + 3.1e-3 * code
            vrefbuf = vref + offset(code)
            lines.append(f" {code:.10e} {vref:.10e} {ic1(code):.10e} {vrefbuf:.10e}")
        return lines

    ascending = sweep()
    cases["dc_codes_ascending.txt"] = ascending
    cases["dc_codes_descending.txt"] = sweep(list(reversed(CODES)))
    cases["dc_codes_missing.txt"] = ascending[:8] + ascending[9:]
    cases["dc_codes_duplicate.txt"] = ascending[:9] + ascending[8:]
    cases["dc_codes_between.txt"] = replaced(ascending, 8, " 7.5000000000e+00 1.1739500000e+00 4.9500000000e-06 1.1743500000e+00")
    cases["dc_codes_garbled.txt"] = replaced(ascending, 8, " 7.0000000000e+00 1.17e- 4.9500000000e-06 1.1728000000e+00")
    cases["dc_codes_short_line.txt"] = replaced(ascending, 8, " 7.0000000000e+00 1.1724000000e+00 4.9500000000e-06")
    cases["dc_codes_other_vector.txt"] = [" v-sweep v(vref) i(vsup) v(vrefbuf)"] + ascending[1:]
    cases["dc_codes_no_buffer.txt"] = [" v-sweep v(vref) ic1"] + [line.rsplit(" ", 1)[0] for line in ascending[1:]]
    cases["dc_codes_all_off.txt"] = sweep(ic1=lambda code: 1e-15 if code == 9 else 4.95e-6)
    # only the one-unit cascode section conducts, as in a core that started halfway
    cases["dc_codes_half_started.txt"] = sweep(ic1=lambda code: 5.0e-8 if code == 9 else 4.95e-6)
    # the buffer held off at code 9, VREFBUF pulled to VSS
    cases["dc_codes_buffer_off.txt"] = sweep(offset=lambda code: -(1.1507 + 3.1e-3 * code) if code == 9 else 0.4e-3)

    # SUPPLY SWEEP, whose steps land a few ulp off the nominal supplies; VREFBUF is furthest
    # from 1.200 V at 3.6 V, where VREF is nearest
    cases["dc_supplies.txt"] = [
        " v-sweep v(vref) ic1 v(vrefbuf)",
        " 3.0000000000e+00 1.1983700000e+00 4.9430000000e-06 1.2006100000e+00",
        " 3.3000000001e+00 1.1988910000e+00 4.9514000000e-06 1.2011200000e+00",
        " 3.5999999999e+00 1.1992850000e+00 4.9577000000e-06 1.2017300000e+00",
    ]

    # LOW-POWER MODE, one point at 27 C with Q1 near 45 nA and the buffer off
    cases["dc_low_power.txt"] = [
        " temp-sweep v(vref) ic1 v(vrefbuf)",
        " 2.7000000000e+01 1.1985830000e+00 4.4780000000e-08 -3.1000000000e-06",
    ]
    return {name: HEADER + "".join(line + "\n" for line in lines) for name, lines in cases.items()}


def main():
    for name, text in (trim_cases() | tc_cases() | model_cases() | dc_cases()).items():
        (HERE / name).write_text(text, encoding="utf-8")


if __name__ == "__main__":
    main()
