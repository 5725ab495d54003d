# gauge-sgp

## 1. Description

gauge-sgp makes plain SPICE Gummel-Poon (SGP) cards for the sky130 substrate PNP
`sky130_fd_pr__pnp_05v5` at the process sections of the kit's `libs.tech/combined/sky130.lib.spice`.
The cards are meant for the designers who sign off bandgaps and thermal sensors on these devices.
gauge-sgp runs the kit's device model in ngspice, extracts the card by the direct methods of
*Extraction flow of a natural vertical substrate PNP with the SGP model*, step by step, and plays
the card back against the kit on bias points that the fit never saw. Every number comes from its
own ngspice runs, and nothing is copied from the kit's cards.

Both geometries of the device are covered. They are listed in the table below.

| Device                              | Size  | Pins  | Sign-off configuration             |
|-------------------------------------|-------|-------|------------------------------------|
| `sky130_fd_pr__pnp_05v5_W0p68L0p68` | small | c b e | `signoff/pnp_05v5_W0p68L0p68.toml` |
| `sky130_fd_pr__pnp_05v5_W3p40L3p40` | large | c b e | `signoff/pnp_05v5_W3p40L3p40.toml` |

The substrate is the collector, and it is tied to c inside the kit's subcircuit.

## 2. Operation

Two commands set up and run the project on a fresh machine. They are given in the table below.

| Command      | Action                                                                                        |
|--------------|-----------------------------------------------------------------------------------------------|
| `make cards` | builds gauge-sgp and makes the cards, with the machine's kit (`$PDK_ROOT/sky130A`) as default |
| `make test`  | builds, passes the tests, makes the cards, checks `signoff/pending` and runs the sign-off     |

`.ci/run` installs what it uses and calls `make test`. The project needs the tools in the table
below.

| Tool                      | Use                                |
|---------------------------|------------------------------------|
| Rust (cargo)              | builds gauge-sgp from `Cargo.lock` |
| ngspice 45                | all simulations                    |
| sky130A under `$PDK_ROOT` | the reference device models        |
| `signoff`                 | the project's sign-off command     |

`make cards` runs `gauge-sgp fit`. The commands of gauge-sgp are listed in the table below.

| Command                                                                                | Action                                                                       |
|----------------------------------------------------------------------------------------|------------------------------------------------------------------------------|
| `gauge-sgp fit [--device D]... [--section S]... [--kit PATH] [--out build] [--jobs N]` | extracts, plays back and writes the cards (default both devices, section tt) |
| `gauge-sgp playback --device D --section S [--header FILE]`                            | plays a written card back against the kit, printing `name = value` lines     |
| `gauge-sgp report --device D --section S`                                              | prints the report of a written or rejected card                              |
| `gauge-sgp check-pending`                                                              | holds `signoff/pending` against the run's misses and cards                   |
| `gauge-sgp verdict --config NAME --log FILE`                                           | judges the last line of one `signoff run` (section 4)                        |

The exit status of `gauge-sgp fit` is given in the table below. `make cards` accepts 0 and 1,
because a run that missed still leaves the written cards and the list of misses.

| Exit status | Meaning                                                                                                |
|-------------|--------------------------------------------------------------------------------------------------------|
| 0           | every requested card was written                                                                       |
| 1           | some cards missed, and they are listed and not written (a parameter out of its range is a miss)        |
| 2           | the fit could not run (a missing kit, section, device or ngspice, a simulator error, an unparsed line) |

Sections with a Monte Carlo switch at 1 (the `_mm` sections and `mc`) are refused with exit 2, as is
an unknown device or section, and nothing is written. The (device, section) pairs run in parallel,
at most `--jobs` at once (the cores by default). Each pair runs two ngspice sessions of one thread,
one for all the kit's benches and one for all the card's. A clean session is kept in `build/cache`,
keyed by the SHA-256 of the deck text, the included files, the seed, the ngspice version line and
the session's `.spiceinit`. The session's deck sets ngspice's seed (`.option seed=N`) from the
session's seed.

## 3. Outputs

`gauge-sgp fit` writes the files in the table below, under `build/`.

| File                                   | Contents                                                                                                              |
|----------------------------------------|-----------------------------------------------------------------------------------------------------------------------|
| `cards/DEVICE/SECTION.spice`           | the card                                                                                                              |
| `reports/DEVICE/SECTION.md`            | the card's report (each parameter's step, curve, data range, points and fit figure, the playback figures, the run id) |
| `cards/DEVICE/corners.toml`            | one signoff corner for each written card                                                                              |
| `rejected/DEVICE/SECTION.spice`, `.md` | a card that missed, and its report, for inspection                                                                    |
| `misses/DEVICE/SECTION.tsv`            | the misses of one (device, section)                                                                                   |
| `misses.tsv`                           | all misses, assembled from the files above                                                                            |

A card holds a `.model` (level=1, nf=1, tlev=0, tlevc=0, tnom=25) and a subcircuit
`DEVICE_sgp c b e` that ties the substrate to c, as the kit's subcircuit does. Its header names the
kit and its SHA-256, the ngspice version, the gauge-sgp commit, the run id and the bias ranges
played back. A netlist uses the card by naming `DEVICE_sgp` in its instances. Including the file
alone leaves instances of the kit's name on the kit's model.

Each fit of a (device, section) writes its own miss file, which is removed or rewritten when that
pair runs again. `build/misses.tsv` and the printed lines of the form
`MISS DEVICE SECTION FIGURE VALUE (bound B) at WHERE` are assembled from all of them. A miss is
keyed by (device, section). A card that misses anywhere is not written, and it stands on
`signoff/pending` as one `gauge-sgp:cards:DEVICE/SECTION/present` row.

No Liberty, SPEF or SDF is written, so OpenSTA and Yosys have nothing to read here. The cards are
played back in ngspice against the kit's transistor-level device instead, by gauge-sgp itself and
again by `signoff` at its corner headers.

## 4. Sign-off

`signoff` is the project's sign-off command. Only **SIGNOFF PASS**, the last line of `signoff run`,
is signed off. Each device's configuration includes its locked limits file and the corners file
of section 3. The locked file holds the five rows of use case 1 (`cbe_err`, `cbc_err`, `ic_err`,
`ib_err`, `beta_err`, 5% each), each written there once, and gauge-sgp reads every bound from the
files that the configuration includes. The locked files are copies of the team's lock, which
`signoff run` compares with it. The bench prints one `name = value` line a curve, and signoff
judges every value printed under a name. The bench is `gauge-sgp playback` with
`--header $SIGNOFF_HEADER`, which takes the kit from signoff's corner header instead of the section
and refuses a header unless it holds a single `.temp` line, at 25 C.

The `signoff` target of the Makefile runs `signoff run` on each configuration whose corners file
lists a corner, and judges the last line of each run as the table below gives.

| Last line of `signoff run` | Target                                                                                                |
|----------------------------|-------------------------------------------------------------------------------------------------------|
| `SIGNOFF PASS`             | passes                                                                                                |
| `SIGNOFF OPEN`             | passes only while every row of `signoff/pending` under that configuration's name has a `tool:` reason |
| any other                  | fails                                                                                                 |

A reason that starts with `tool:` marks a fault of the signoff command itself, and a run that ends
open is not signed off. `gauge-sgp check-pending` refuses a row under any name but `gauge-sgp`
unless its reason starts with `tool:`. A configuration with no corner is not run and stands by its
`gauge-sgp:cards:` rows. If it holds a `[[fault]]`, the target fails and says so. The target also
fails when no configuration ran.

`signoff/pending` is the one list of what is unmet or not built, and CI prints it.
`gauge-sgp check-pending` fails when a `:spec:` row (an accuracy gate) stands on it, when its
`gauge-sgp:cards:` rows differ from the run's missed (device, section) pairs, or when a
(device, section) of the nine deterministic sections is neither written nor listed.

The code faults stand in the large device's configuration too, each a patch under `tests/faults/`
whose first lines say that it is a deliberate test bug. signoff applies the patch to a copy of the
project, runs `cargo build --release --locked`, and then `tests/faults/caught.sh DEVICE FIGURE`.
That script fits DEVICE at the first section, in the kit's order, whose card the clean run wrote,
and exits 1 with the fit's MISS line only when FIGURE missed by value. It exits 0 when the figure
held, and 2, printing no MISS line, when the fit could not run or no card of DEVICE was written.
The faults built so far are IS x 1000 and VAF and VAR exchanged (each caught on the large device
by `ic_err_pct`), and the small card fitted from the large device's sweeps (caught on the small
device by `ic_err_pct`).

Two bench faults stand in the large device's configuration. In signoff's faults check, the build
of each damages the written large cards with a `sed` on `build/cards/`. A changed CJE must fail
`spec:cbe_err`, and a changed IS must fail `spec:ic_err`. This shows that both benches of the
playback run the card in the card's arm, and not the kit in both arms.

## 5. Status

The parts of the project that are built, and those that are not yet, are listed in the table below.
Each part not built is a row of `signoff/pending`.

| Part                  | Built                                                                                                                                                                                              | Not built yet                                                                                                 |
|-----------------------|----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|---------------------------------------------------------------------------------------------------------------|
| sections              | tt                                                                                                                                                                                                 | sf ff ss fs ll hh hl lh                                                                                       |
| flow steps            | 2 (CJE VJE MJE CJC VJC MJC from C(V)), 3 (IS, VAR with NF = 1), 4 (BF, ISE, NE), 6 (IKF, NKF) from the forward Gummel, 5 (VAF) from the Early curves, 7 (BR) from the saturation Gummel            | 8 to 14                                                                                                       |
| playback (use case 1) | C(V) on its unseen points; forward Gummel beta(IC) over the whole sweep, IC and IB up to VEB = 0.70 V; saturation Gummel up to VEB = 0.695 V; Early at VEB 0.65 and 0.75 V; output at VEC >= 0.5 V | IC and IB above VEB = 0.70 V, the saturation curve above 0.695 V, Early at 0.85 V, output at VEC 0.20..0.45 V |
| use cases 2 to 4      |                                                                                                                                                                                                    | temperature, temperature recovery, Delta-VBE                                                                  |
| faults                | the bench faults on CJE and IS, the code faults IS x 1000, VAF and VAR exchanged, and small-from-large                                                                                             | XTI with its sign flipped                                                                                     |
| samples               |                                                                                                                                                                                                    | the committed tt cards and reports (`doc/samples`)                                                            |
| release 2             |                                                                                                                                                                                                    | steps 15 to 18, the `_mm` and `mc` sections, npn_05v5                                                         |

The cards of this release carry every parameter of flow steps 2 to 7. The series resistances keep
ngspice's zero until steps 8 to 10 are built, so a card models IC and IB against VEB only in the
windows that it is played back on. beta(IC) does not depend on the resistances.

## 6. Figures

All figures come from run `e039c8d21f76d6b5e92ad610651cd0a83245f88e63b8879d555873fc1e659770`
(gauge-sgp commit a5509fb, `make bench`, whose fit also made the cards and reports quoted), on a
machine of 8 cores. The kit loads and the whole fit are given in the table below, the fit held to
`--jobs 2`.

| Measurement                                                                                      | Value                          |
|--------------------------------------------------------------------------------------------------|--------------------------------|
| kit load, one ngspice session, the tt section as plain `.include` lines (as gauge-sgp writes it) | 0.362 s                        |
| kit load, one ngspice session, `.lib sky130.lib.spice tt`                                        | 6.875 s (19.0 times the above) |
| `gauge-sgp fit`, both devices at tt, cold cache                                                  | 1.608 s                        |
| `gauge-sgp fit`, both devices at tt, hot cache                                                   | 0.150 s                        |

Each (device, section) was also fitted alone on one core (`--jobs 1`), with the results in the
table below. The budget of architecture section 10 is 2 s a pair cold, and 50 ms a call of flow
step 6.

| Device                              | Section | ngspice sessions | Cold fit | Hot fit | Step 6, one call                   |
|-------------------------------------|---------|------------------|----------|---------|------------------------------------|
| `sky130_fd_pr__pnp_05v5_W0p68L0p68` | tt      | 2                | 1.638 s  | 0.140 s | 25 880 card evaluations in 24.0 ms |
| `sky130_fd_pr__pnp_05v5_W3p40L3p40` | tt      | 2                | 1.565 s  | 0.161 s | 25 185 card evaluations in 20.4 ms |

The cold fit is mostly ngspice, in the kit's session of every bench and the card's.

The parameters of steps 3 to 7 at tt are given in the table below.

| Device                              | IS          | VAR     | BF    | ISE         | NE    | VAF     | IKF        | NKF    | BR       |
|-------------------------------------|-------------|---------|-------|-------------|-------|---------|------------|--------|----------|
| `sky130_fd_pr__pnp_05v5_W0p68L0p68` | 5.248e-19 A | 1.344 V | 32.55 | 2.394e-17 A | 1.507 | 236.4 V | 1.060e-4 A | 0.4787 | 9.811e-4 |
| `sky130_fd_pr__pnp_05v5_W3p40L3p40` | 3.204e-18 A | 3.761 V | 18.71 | 4.729e-16 A | 1.636 | 114.3 V | 4.237e-4 A | 0.4283 | 3.470e-3 |

The playback of the tt cards against the kit on the unseen C(V) points is given in the table below.
The bound is 5% on each figure.

| Device                              | `cbe_err_pct`               | `cbc_err_pct`               |
|-------------------------------------|-----------------------------|-----------------------------|
| `sky130_fd_pr__pnp_05v5_W0p68L0p68` | 0.0019 % (at VEB = 0.375 V) | 0.0256 % (at VCB = 0.375 V) |
| `sky130_fd_pr__pnp_05v5_W3p40L3p40` | 0.0009 % (at VEB = 0.375 V) | 0.0698 % (at VCB = 0.375 V) |

The worst C(V) points sit at the forward end of each sweep, where the kit's model, unlike the card,
also carries a diffusion capacitance (its transit times). This run did not separate the two.

The playback of the currents at 25 C is given in the table below, one row a curve, with the worst
point of each. The bound is 5% on each figure, and `doc/method.md` section 9 gives the points
judged.

| Curve                                 | Figure         | Small device                     | Large device             |
|---------------------------------------|----------------|----------------------------------|--------------------------|
| forward Gummel, IC (VEB <= 0.70 V)    | `ic_err_pct`   | 0.447 % (VEB = 0.695 V)          | 0.149 % (VEB = 0.675 V)  |
| forward Gummel, IB (VEB <= 0.70 V)    | `ib_err_pct`   | 0.722 % (VEB = 0.695 V)          | 0.098 % (VEB = 0.695 V)  |
| forward Gummel, beta(IC), whole sweep | `beta_err_pct` | 4.630 % (IC = 7.53e-5 A)         | 0.367 % (IC = 9.58e-4 A) |
| saturation Gummel, IB                 | `ib_err_pct`   | 0.200 % (VEB = 0.695 V)          | 0.335 % (VEB = 0.695 V)  |
| saturation Gummel, IC                 | `ic_err_pct`   | 0.042 % (VEB = 0.505 V)          | 0.041 % (VEB = 0.695 V)  |
| saturation Gummel, IE                 | `ic_err_pct`   | no point with abs(IE) >= abs(IB) | 0.062 % (VEB = 0.675 V)  |
| Early, VEB = 0.65 V                   | `ic_err_pct`   | 0.122 % (VCB = -4 V)             | 0.136 % (VCB = 0)        |
| Early, VEB = 0.75 V                   | `ic_err_pct`   | 0.997 % (VCB = -4 V)             | 0.360 % (VCB = -4 V)     |
| output, IB = 30 nA                    | `ic_err_pct`   | 2.618 % (VEC = 0.50 V)           | 0.149 % (VEC = 0.50 V)   |
| output, IB = 300 nA                   | `ic_err_pct`   | 4.017 % (VEC = 0.50 V)           | 0.302 % (VEC = 0.50 V)   |
| output, IB = 3 uA                     | `ic_err_pct`   | 2.057 % (VEC = 5.00 V)           | 0.214 % (VEC = 0.50 V)   |

The small device's figures are the larger ones throughout. Its kit model carries an ideality above
1 that the card, with NF = 1, carries through VAR = 1.344 V, and beta(IC) over the whole sweep
(4.63%) is the figure nearest its bound. Sections 5 and 7 of `doc/method.md` give the reasons.

## 7. Related documents

The flow as built is described step by step in `doc/method.md`. The design review's table is
`doc/design_review.rst`, with the columns id, failing case, severity, fix or reason for none, and
test or run.
