# sky130_fd_pr__pnp_05v5_W0p68L0p68 at section tt

Test input of scripts/table.sh (tests/table.rs), written in the form of a report of `gauge-sgp fit`; its figures, the temperature table's included, are made up for the test.

Card: written (every parameter in its range, every playback figure within its bound).

- run id: 0123456789abcdef0123456789abcdef0123456789abcdef0123456789abcdef

## Parameters

| parameter | value | unit | step | curve | data range | points | fit figure |
|---|---|---|---|---|---|---|---|
| CJE | 9.90347e-15 | F | 2 (Junction capacitances) | C(V) CBE, 25 C, 1 MHz | VEB -1.000..0.350 V | 28 | r = -1.000000000 at the maximum \|r\| over VJE |

## Playback against the kit (unseen points)

| figure | worst error | bound | worst at | points | holds |
|---|---|---|---|---|---|
| cbe_err_pct | 0.00096369 % | 0.001 % | CBE at VEB = 0.375 V | 28 | yes |
| ib_err_pct | 4.8184 % | 5 % | forward Gummel (VCB = 0) at VEB = 0.825 V, 25 C | 70 | yes |
| ic_err_pct | 3.9045 % | 5 % | forward Gummel (VCB = 0) at VEB = 0.875 V, 25 C | 70 | yes |
| cbc_err_pct | 0.0500 % | 5 % | CBC at VCB = 0.375 V | 28 | yes |

Played back: test rows only.

## Temperature

Temperatures played back: VEB at IE = 10 uA at -40 -20 0 25 50 75 100 125 150 C, every other figure at 25 C. Points above 125 C (the flow's 150 C) extrapolate the kit's models.

VEB at IE = 10 uA (VB = VC = 0) of the card against the kit's, in ngspice, is given in the table below.

| temperature | error | bound | at | holds |
|---|---|---|---|---|
| -40 C | 0.1263 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, -40 C (kit 0.90311 V, card 0.90324 V) | yes |
| -20 C | 0.2418 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, -20 C (kit 0.87602 V, card 0.87626 V) | yes |
| 0 C | 0.3350 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 0 C (kit 0.84805 V, card 0.84838 V) | yes |
| 25 C | 0.4127 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 25 C (kit 0.81206 V, card 0.81247 V) | yes |
| 50 C | 0.3982 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 50 C (kit 0.77503 V, card 0.77543 V) | yes |
| 75 C | 0.3514 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 75 C (kit 0.73719 V, card 0.73754 V) | yes |
| 100 C | 0.3806 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 100 C (kit 0.69876 V, card 0.69914 V) | yes |
| 125 C | 0.5421 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 125 C (kit 0.65998 V, card 0.66052 V) | yes |
| 150 C | 0.7735 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 150 C (kit 0.62117 V, card 0.62194 V) | yes |

Worst: 0.7735 mV at 150 C.

Step 12 was fitted at three fixed IC of the flow's range, and the card carries the fit at 1e-6 A, as listed in the table below.

| fixed IC | EG | XTI | worst VEB error at IE = 10 uA | at | carried |
|---|---|---|---|---|---|
| 1e-8 A | 1.14512 eV | 3.7021 | 0.9114 mV | -40 C | no |
| 1e-7 A | 1.13047 eV | 4.2583 | 0.8362 mV | 150 C | no |
| 1e-6 A | 1.11904 eV | 4.6730 | 0.7735 mV | 150 C | yes |

Points above 125 C (the flow's 150 C) extrapolate the kit's models.
