# Planted circuit faults

Two planted faults test the whole-circuit rows through captwin_switch. Each is a patch in tests/faults/ that signoff applies to a copy of the project before `make all` netlists the changed schematic again. The product schematics stay correct.

| fault | slip | row it must fail |
|---|---|---|
| tap_polarity | gate of the divider's tap switch MTAP labelled MODEB instead of MODEI | function (powerup.vref_err_mv, at most 45 mV) |
| trim_swap | inputs of the TRIM3 and TRIM4 inverters swapped | model (model.vref_err_mv, at most 1.5 mV) |

In the netlist built from each patch (build/captwin_switch.spice) only the gate net of XMTAP changes for tap_polarity, and only the gate nets of XIT3P, XIT3N, XIT4P and XIT4N for trim_swap.

We ran every figure below with `signoff sim` at tt_3v3_27c on the whole circuit, with the extracted core (capacitance and wire resistance) and the other cells as schematics. No other corner was run by hand. A fault entry reruns its row at every corner.

## Tap switch polarity

MTAP is drawn next to its charge dummies DTAPA and DTAPB, whose gates take MODEB, so copying their label onto the switch is an easy slip. The tap then conducts in low-power mode, where the low-noise Rtop joins VREF to the bases, and VREF settles near the base voltage. In low-noise mode the tap is open and the rhigh divider alone sets the bases.

The powerup bench gives:

| mode | clean VREF | clean vref_err_mv | patched VREF | patched vref_err_mv |
|---|---|---|---|---|
| 0, low-power | 1.1986 V | 1.41 | 1.0435 V | 156.5 |
| 1, low-noise | 1.1989 V | 1.109 | 1.2249 V | 24.879 |

The low-power figure fails the function row by more than three times its limit, and the startup and ready_early rows still pass (458 us and 99.7 % in low-power mode), so the fault shows as a wrong output and not as a dead circuit.

No compensation slip can serve as this fault. The loop has one high-impedance node, and schematic runs at ss keep 97 degrees in low-power mode and 106 degrees in low-noise mode with CG removed, and 91 degrees with Cc returned to the Q1-side collector (design review, second round, T3). The stability row therefore has no planted fault, and the divider's tap switch is used instead.

## TRIM3 and TRIM4 swapped

The five trim inverters are identical and sit in a row, so swapping two input labels is a plausible slip. TRIM3 then switches the segments of bit 4 and TRIM4 those of bit 3, in both the low-noise and the low-power strings. The sweep of the 32 codes is no longer monotonic, but the trim search picks the code nearest 1.200 V and finds one, so the trim rows pass.

The trim bench gives:

| | clean | patched |
|---|---|---|
| trim_code | 16 | 8 |
| untrimmed_err_mv (code 16) | -1.109 | -28.478 |
| vref_27c_v | 1.1984 V | 1.1984 V |
| tc_ppm | 7.995 | 7.995 |
| lp_delta_mv | 0.3 | 0.3 |

Code 8 on the patched circuit inserts the same 16 units that code 16 inserts on the clean one, so the trimmed figures agree to the last digit and the code moves by eight steps. Only a model whose trim law follows the documented binary code sees the difference.

At code 8 the model, which follows the binary code, inserts 8 units where the transistors insert 16. `signoff sim signoff/captwin.toml model --corner tt_3v3_27c` on a patched copy picked code 8 and gave vref_err_mv = 31.6 mV against the row's 1.5 mV (0.09 mV to 0.19 mV on the clean circuit at ss and ff), and code_err_mv = 27.6 mV over the 32 codes. Codes 0 and 31 set bits 3 and 4 alike, so they agree within 0.08 mV and cannot show the swap.

## buffer_cc_return

The buffer's compensation capacitor CC (21 pF) is the one large capacitor beside the follower, and returning its bottom plate to VREFBUF instead of VSS reads like an ordinary pole-splitting capacitor, so it is a plausible slip. The DC offset does not change (a DC bench finds the same balanced point), while the loop at 200 pF keeps about 10 degrees of phase margin and rings after every DAC kick. The fault is aimed at kick_residue, a transient row.

In the CI run of commit 08e89df the patched copy failed kick_residue at every corner. At 20 pF the residue was 0.25 mV (tt), 0.36 mV (ss) and 0.19 mV (ff). At 200 pF VREFBUF was still ringing at the end of the train, from 9.4 mV (tt) and 6.8 mV (ss) to 64 mV (ff) at the fifth kick, so the deck withheld the figure because the last two kicks differed by far more than 30 uV, and a row with no figure fails.
