# Model records

These records hold the sweeps that are too long for CI. They run on the Verilog-A model (captwin_model) with the parameter card that the model bench fits from block simulations, so every figure in them is a model figure and none comes from the transistors. Each record names the card it used, with the card's first line (corner and trim code), the command and the commit that made it.

| Record | Contents |
|---|---|
| model-trim-codes.md | VREF in low-noise mode at 3.3 V for all 32 codes from 0 C to 70 C, each code's box temperature coefficient and its step to the next code at 27 C, the code nearest 1.200 V, and VREF in low-power mode at 27 C |
| model-noise.md | Output noise density at VREF in low-noise mode from 1 Hz to 1 MHz, the 1/f corner, and the noise integrated from 1 Hz to 1 MHz and from 10 Hz to 100 kHz |

## Making them

The records are made from the card of a finished signoff run at typical:

```
make records
make records MODEL_CARD=build/signoff/captwin.sim.model/spec/model/tt_3v3_27c/captwin_model.lib
make records MODEL_CARD=model/cards/captwin_tt_3v3_27c.lib MODEL_RUN="the CI run of commit 027d973"
```

The first form reads the card that `signoff run` leaves in build/signoff/captwin/spec/model/tt_3v3_27c/, or without one runs the model bench at tt and reads the card that `signoff sim signoff/captwin.toml model --corner tt_3v3_27c` leaves, as the second form does. The third form reads a committed card, which is how the records here were made. A card from outside the project needs MODEL_RUN, words naming the run that fitted it, since the records name that run and never a folder. The target compiles the model with OpenVAF first. scripts/model_records.py then runs two ngspice decks in build/records/ (a temperature sweep of 64 model instances and a .noise run at 10 points a decade) and writes both records into this folder. The code nearest 1.200 V comes from scripts/pick_trim.py and the temperature coefficients from scripts/box_tc.py, the same scripts the trim bench uses.

We commit the records only from a card that a signoff run wrote. A run that misses something is committed too, with its figures.

## Checks

The script stops with a message and writes neither record when any of these occurs:

- the card is missing, its first line is not the model bench's `* fitted at CORNER, trim code N`, or it holds a line other than the `.model captwin_fit captwin_model` line and `+ name=value` lines
- a parameter name is not declared in model/captwin.va, appears twice, or has a value that is not a plain number (ngspice drops an unknown parameter with a warning, so a misspelt name would otherwise leave the default in place)
- the card has no ln_white or ln_flicker
- the compiled model is missing, ngspice exits with an error or reports one, or an output file is missing or garbled
- ngspice's own total noise over the sweep differs by more than 1 % from the integral of the spectrum

The white and 1/f parts are fitted to the whole spectrum in relative error, and the corner is the frequency at which they are equal. The integrals take a power law between neighbouring points, which is exact for a pure white or a pure 1/f spectrum.
