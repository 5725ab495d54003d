# sky130_fd_pr__pnp_05v5_W0p68L0p68 at section tt

Test input of scripts/table.sh (tests/table.rs), written in the form of a report of `gauge-sgp fit`; its figures are made up for the test.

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

Played back: test rows only.

## Temperature

Temperature range played back: 25 C only.
