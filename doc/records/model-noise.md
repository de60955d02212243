# VREF noise, from the model

Made by `make records` at commit eb2c3fb with ngspice-45, from the model card fitted by the CI run of commit 08e89df (`* fitted at tt_3v3_27c, trim code 16`). Every figure here comes from the Verilog-A model captwin_model, not from the transistors.

## Density

Output noise at VREF in low-noise mode, trim code 16, at 27 C and 3.3 V, from ngspice .noise at 10 points a decade from 1 Hz to 1 MHz.

| Frequency | Density (nV/rtHz) |
|---:|---:|
| 1 Hz | 8712.3 |
| 10 Hz | 2759.9 |
| 100 Hz | 887.7 |
| 1 kHz | 324.4 |
| 10 kHz | 192.1 |
| 100 kHz | 173.5 |
| 1 MHz | 171.5 |

## Corner and integrated noise

The white and 1/f parts are fitted to the whole spectrum, and the corner is where the two are equal. The integrals follow a power law between neighbouring points of the spectrum.

| Figure | Value |
|---|---:|
| White part | 171.3 nV/rtHz |
| 1/f part at 1 Hz | 8710.6 nV/rtHz |
| 1/f corner | 2.59 kHz |
| Integrated, 1 Hz to 1 MHz | 174.30 uV rms |
| Integrated, 10 Hz to 100 kHz | 60.27 uV rms |
