# sky130_fd_pr__pnp_05v5_W3p40L3p40 at section sf

Test input of scripts/table.sh (tests/table.rs), written in the form of a report of `gauge-sgp fit`; its figures are made up for the test.

Card: NOT written: see the misses below.

- run id: 0123456789abcdef0123456789abcdef0123456789abcdef0123456789abcdef

## Parameters

| parameter | value | unit | step | curve | data range | points | fit figure |
|---|---|---|---|---|---|---|---|
| CJE | 9.90347e-15 | F | 2 (Junction capacitances) | C(V) CBE, 25 C, 1 MHz | VEB -1.000..0.350 V | 28 | r = -1.000000000 at the maximum \|r\| over VJE |

## Playback against the kit (unseen points)

| figure | worst error | bound | worst at | points | holds |
|---|---|---|---|---|---|
| ib_err_pct | 36.7862 % | 5 % | saturation Gummel (VCB = +0.5 V) IB at VEB = 0.945 V, 25 C | 200 | no |
| ic_err_pct | 24.6595 % | 5 % | saturation Gummel (VCB = +0.5 V) IC at VEB = 1.105 V, 25 C | 123 | no |
| cbe_err_pct | 0.0010 % | 5 % | CBE at VEB = 0.375 V | 28 | yes |
| cbc_err_pct | 0.0846 % | 5 % | CBC at VCB = 0.375 V | 28 | yes |

Played back: test rows only.

## Temperature

Temperature range played back: 25 C only.
