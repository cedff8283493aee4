# Input common mode of echolp_fd

In the transfer phase the input plates of Cinp and Cinn are joined to each other instead of to vag. Each side then transfers half the differential input, the differential transfer keeps b, and the input common mode never reaches the summing nodes. Without the join, the common-mode loop would hold v1 at vag and the input common-mode charge would move x1 by half the input common-mode error, and OTA1's tail would leave saturation above about vag + 0.12 V at ss_cold.

`make input-cm` runs the differential step of the step bench (100 mV differential) with the common mode of both inputs moved by vicm from vag, and prints x1's common mode against vag, averaged over the last 2 ms of the run, beside the fit of the differential step.

| corner | vicm (V) | x1 common mode (mV) | f0 (Hz) | Q | DC gain (dB) |
|---|---|---|---|---|---|
| tt | -0.3 | 3.77 | 1440.1 | 19.091 | 0.0001 |
| tt | +0.3 | 3.73 | 1440.1 | 19.093 | 0.0001 |
| ss_cold | -0.3 | 2.44 | 1440.1 | 19.083 | 0.0000 |
| ss_cold | +0.3 | 2.50 | 1440.1 | 19.085 | 0.0000 |
| ff_hot | -0.3 | 4.88 | 1440.0 | 19.048 | 0.0005 |
| ff_hot | +0.3 | 3.62 | 1440.0 | 19.048 | 0.0005 |

Every figure is from one run, `signoff sim signoff/echolp_fd.toml input_cm --corner tt,ss_cold,ff_hot --samples 0 --at vicm=-0.3,0.3` (the command of `make input-cm` for the three corners at once) on the circuits of commit db1c636: the drawn ota_fd from its extraction, the mended clkgen, and gear with chgtol=1e-16. ss_cold and ff_hot are where the headroom of OTA1's tail is least and most. The reset opened once in every run, and the output common mode read 4.43 and 4.45 mV from vag when the reset opens at tt, 3.20 and 3.21 mV at ss_cold and 4.22 and 4.27 mV at ff_hot. x1's common mode sits 2.4 to 4.9 mV from vag with the extracted ota_fd, against 0.2 to 1.3 mV on its schematic in an earlier run (commit dd2160a and the reset counter of commit bb88919), and moving the input common mode across 0.6 V moves it by at most 1.3 mV (ff_hot). f0, Q and the gain stay where the step bench of the clean-clone run on commit db1c636 puts them at vicm = 0 (README).
