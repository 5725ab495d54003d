# gauge-sgp

Plain SPICE Gummel-Poon (SGP) cards for the sky130 substrate PNP, `sky130_fd_pr__pnp_05v5`, in
both geometries (`_W0p68L0p68`, `_W3p40L3p40`), at the process sections of the kit's
`libs.tech/combined/sky130.lib.spice`, for the designers who sign off bandgaps and thermal sensors on
them. gauge-sgp drives ngspice on the kit's own device model, extracts the card by the direct
methods of *Extraction flow of a natural vertical substrate PNP with the SGP model*, step by step,
and plays each card back against the kit on bias points the fit never saw. Every number comes from
its own ngspice runs; nothing is copied from the kit's cards.

## Set up and run, on a fresh machine

```
make cards    # builds gauge-sgp and makes the cards with the machine's kit ($PDK_ROOT/sky130A)
make test     # builds, runs the tests, makes the cards, checks signoff/pending, runs the sign-off
```

`make cards` runs `gauge-sgp fit`: cards in `build/cards/DEVICE/SECTION.spice`, a report beside
each in `build/reports/DEVICE/SECTION.md`, the misses in `build/misses.tsv` and as `MISS` lines.
Its exit status is 0 when every requested card was written, 1 when some missed (they are listed
and not written), 2 when it could not run. `.ci/run` calls `make test`.

Tools it needs: Rust (cargo), ngspice 45, the sky130A kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. `make test` runs `signoff run` on each device's configuration
(`signoff/pnp_05v5_*.toml`); only **SIGNOFF PASS**, the last line of `signoff run`, is signed off.

## What it writes, and what it does not

A card is a `.model` (level=1, nf=1, tlev=0, tlevc=0, tnom=25) and a subcircuit
`DEVICE_sgp c b e` that ties the substrate to c, as the kit's subcircuit does. A netlist uses the
card by naming `DEVICE_sgp` in its instances; including the file alone leaves instances of the kit's
name on the kit's model.

No Liberty, SPEF or SDF is written, so OpenSTA and Yosys have nothing to read here: the cards are
played back in ngspice against the kit's transistor-level device instead, by gauge-sgp itself and
again by `signoff` at its own corner headers.

## What is built, and what is not yet

Built: flow step 2, "Junction capacitances" (CJE, VJE, MJE, CJC, VJC, MJC from the C(V) bench),
for both devices at section tt, played back on the unseen C(V) points (`cbe_err_pct`,
`cbc_err_pct`, bound 5% each). See docs/method.md for the flow as built and docs/review.md for the
design review's findings and what covers each.

Not built yet: every other section, flow steps 3 to 14, the IC, IB and beta(IC) replay, use cases 2
to 4, the four faults, and release 2. Each is a row of `signoff/pending`, the one list of what is
unmet or not built; CI prints it. The cards of this release carry only junction capacitances:
their DC parameters are ngspice's defaults and do not model the device's currents.

## Figures

All from run `7b11274570cbe3d5723cb8ff2a0232b18b1f71324c88fae465349176b007d06b` (gauge-sgp commit
78e1395, `make bench` followed by the cards of that fit), on a machine of 8 cores with the fit held
to `--jobs 2`:

| what | figure |
|---|---|
| kit load, one ngspice session, the tt section as plain `.include` lines (as gauge-sgp writes it) | 0.310 s |
| kit load, one ngspice session, `.lib sky130.lib.spice tt` | 9.070 s (29 times the above) |
| `gauge-sgp fit`, both devices at tt, cold cache | 0.758 s |
| `gauge-sgp fit`, both devices at tt, hot cache | 0.112 s |

Playback of the tt cards against the kit on the unseen C(V) points (same run; bound 5%):

| device | cbe_err_pct | cbc_err_pct |
|---|---|---|
| sky130_fd_pr__pnp_05v5_W0p68L0p68 | 0.0019 % (at VEB = 0.375 V) | 0.0256 % (at VCB = 0.375 V) |
| sky130_fd_pr__pnp_05v5_W3p40L3p40 | 0.0009 % (at VEB = 0.375 V) | 0.0698 % (at VCB = 0.375 V) |

The worst points sit at the forward end of each sweep, where the kit's model, unlike this card, also
carries a diffusion capacitance (its transit times); this run did not separate the two.
