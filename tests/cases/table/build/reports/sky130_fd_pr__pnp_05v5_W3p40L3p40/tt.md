# sky130_fd_pr__pnp_05v5_W3p40L3p40 at section tt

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
| beta_err_pct | 1.4775 % | 5 % | forward Gummel (VCB = 0) at IC = 7.102e-3 A (kit VEB = 1.195 V), 25 C | 75 | yes |
| ic_err_pct | 0.7649 % | 5 % | forward Gummel (VCB = 0) at VEB = 1.195 V, 25 C | 75 | yes |
| cbc_err_pct | 0.0730 % | 0.08 % | CBC at VCB = 0.375 V | 28 | yes |
| cbe_err_pct | 0.0011 % | 5 % | CBE at VEB = 0.375 V | 28 | yes |

Played back: test rows only.

## Temperature

Temperatures played back: VEB at IE = 10 uA at -40 -20 0 25 50 75 100 125 150 C, every other figure at 25 C. Points above 125 C (the flow's 150 C) extrapolate the kit's models.

VEB at IE = 10 uA (VB = VC = 0) of the card against the kit's, in ngspice, is given in the table below.

| temperature | error | bound | at | holds |
|---|---|---|---|---|
| -40 C | 0.0307 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, -40 C (kit 0.84872 V, card 0.84875 V) | yes |
| -20 C | 0.0416 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, -20 C (kit 0.81660 V, card 0.81664 V) | yes |
| 0 C | 0.0533 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 0 C (kit 0.78371 V, card 0.78376 V) | yes |
| 25 C | 0.0621 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 25 C (kit 0.74163 V, card 0.74169 V) | yes |
| 50 C | 0.0685 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 50 C (kit 0.69853 V, card 0.69860 V) | yes |
| 75 C | 0.0712 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 75 C (kit 0.65451 V, card 0.65458 V) | yes |
| 100 C | 0.1874 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 100 C (kit 0.60963 V, card 0.60982 V) | yes |
| 125 C | 0.9381 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 125 C (kit 0.56397 V, card 0.56491 V) | yes |
| 150 C | 0.4466 mV | 1 mV | VEB at IE = 10 uA, VB = VC = 0, 150 C (kit 0.51756 V, card 0.51801 V) | yes |

Worst: 0.9381 mV at 125 C.

Points above 125 C (the flow's 150 C) extrapolate the kit's models.
