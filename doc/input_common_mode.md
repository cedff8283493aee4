# Input common mode of echolp_fd

In the transfer phase the input plates of Cinp and Cinn are joined to each other instead of to vag. Each side then transfers half the differential input, the differential transfer keeps b, and the input common mode never reaches the summing nodes. Without the join, the common-mode loop would hold v1 at vag and the input common-mode charge would move x1 by half the input common-mode error, and OTA1's tail would leave saturation above about vag + 0.12 V at ss_cold.

`make input-cm` runs the differential step of the step bench (100 mV differential) with the common mode of both inputs moved by vicm from vag, and prints x1's common mode against vag, averaged over the last 2 ms of the run, beside the fit of the differential step.

| corner | vicm (V) | x1 common mode (mV) | f0 (Hz) | Q | DC gain (dB) |
|---|---|---|---|---|---|
| tt | -0.3 | 1.30 | 1440.2 | 19.119 | 0.0001 |
| tt | +0.3 | 1.26 | 1440.2 | 19.119 | 0.0001 |

The figures are from one run of `make input-cm CORNER=tt` on the schematic (every cell of echolp_fd is schematic), commit dd2160a. At vicm = 0 the step bench reads f0 1440.2 Hz, Q 19.118 and a DC gain of 0.0001 dB at tt, so the input common mode moves none of them. The run at ss_cold and ff_hot, where the headroom of OTA1's tail is least and most, is not made yet.
