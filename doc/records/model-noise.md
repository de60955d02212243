# VREF noise, from the model

Made by `make records` at commit 488ffc5 with ngspice-45, from the model card fitted by the CI run of commit 027d973 (`* fitted at tt_3v3_27c, trim code 16`). Every figure here comes from the Verilog-A model captwin_model, not from the transistors.

## Density

Output noise at VREF in low-noise mode, trim code 16, at 27 C and 3.3 V, from ngspice .noise at 10 points a decade from 1 Hz to 1 MHz.

| Frequency | Density (nV/rtHz) |
|---:|---:|
| 1 Hz | 8525.0 |
| 10 Hz | 2700.5 |
| 100 Hz | 868.6 |
| 1 kHz | 317.3 |
| 10 kHz | 187.9 |
| 100 kHz | 169.6 |
| 1 MHz | 167.7 |

## Corner and integrated noise

The white and 1/f parts are fitted to the whole spectrum, and the corner is where the two are equal. The integrals follow a power law between neighbouring points of the spectrum.

| Figure | Value |
|---|---:|
| White part | 167.5 nV/rtHz |
| 1/f part at 1 Hz | 8523.4 nV/rtHz |
| 1/f corner | 2.59 kHz |
| Integrated, 1 Hz to 1 MHz | 170.45 uV rms |
| Integrated, 10 Hz to 100 kHz | 58.95 uV rms |
