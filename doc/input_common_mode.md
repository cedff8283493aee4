# Input common mode of echolp_fd

In the transfer phase the input plates of Cinp and Cinn are joined to each other instead of to vag. Each side then transfers half the differential input, the differential transfer keeps b, and the input common mode never reaches the summing nodes. Without the join, the common-mode loop would hold v1 at vag and the input common-mode charge would move x1 by half the input common-mode error, and OTA1's tail would leave saturation above about vag + 0.12 V at ss_cold.

`make input-cm` runs the differential step of the step bench (100 mV differential) with the common mode of both inputs moved by vicm from vag, and prints x1's common mode against vag, averaged over the last 2 ms of the run, beside the fit of the differential step.

| corner | vicm (V) | x1 common mode (mV) | f0 (Hz) | Q | DC gain (dB) |
|---|---|---|---|---|---|
| tt | -0.3 | 1.30 | 1440.2 | 19.119 | 0.0001 |
| tt | +0.3 | 1.26 | 1440.2 | 19.119 | 0.0001 |
| ss_cold | -0.3 | 0.22 | 1440.2 | 19.116 | -0.0000 |
| ss_cold | +0.3 | 0.29 | 1440.2 | 19.118 | -0.0000 |
| ff_hot | -0.3 | 0.70 | 1440.0 | 19.076 | 0.0006 |
| ff_hot | +0.3 | -0.57 | 1440.0 | 19.077 | 0.0005 |

The tt figures are from one run of `make input-cm CORNER=tt` on the schematic (every cell of echolp_fd is schematic), commit dd2160a. At vicm = 0 the step bench reads f0 1440.2 Hz, Q 19.118 and a DC gain of 0.0001 dB at tt, so the input common mode moves none of them. The ss_cold and ff_hot figures, where the headroom of OTA1's tail is least and most, are from one run each of `make input-cm CORNER=ss_cold` and `make input-cm CORNER=ff_hot` on the schematic, on the reset counter of commit bb88919; the same runs read the output common mode 0.56 mV from vag when the reset opens at ss_cold and 0.42 to 0.46 mV at ff_hot, and the reset opening once. At both corners and both ends x1's common mode stays within 0.7 mV of vag and f0, Q and the gain stay where the step bench puts them at vicm = 0 (1440.2 Hz, 19.12 and 0.0000 dB at ss_cold, 1440.0 Hz, 19.08 and 0.0005 dB at ff_hot in the clean-clone run on commit f6ea592).
