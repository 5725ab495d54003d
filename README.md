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

Two more targets make the committed samples and the figures of section 6: `make samples` fits both
devices at tt and copies the cards and reports to `doc/samples/`, and `make bench` times the kit
load, each (device, section) and the whole fit.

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
`DEVICE_sgp c b e` that ties the substrate to c, as the kit's subcircuit does. The large device's
tt card of run 9b809c82 is shown below, without its header comments. It is committed whole, with
its report and the small device's, in `doc/samples/`.

```
.model sky130_fd_pr__pnp_05v5_W3p40L3p40_sgp_model pnp level=1 nf=1 tlev=0 tlevc=0 tnom=25
+ cje=9.9034652e-15
+ vje=7.4877633e-1
+ mje=2.9999480e-1
+ cjc=1.4403440e-14
+ vjc=5.5207251e-1
+ mjc=2.3999431e-1
+ is=3.2038597e-18
+ var=3.7612321e0
+ vaf=1.1425488e2
+ bf=1.8713838e1
+ ise=4.7285152e-16
+ ne=1.6361745e0
+ ikf=4.2374155e-4
+ nkf=4.2825751e-1
+ br=3.4697644e-3
+ re=5.6170895e0
+ rc=1.0032015e2
+ rb=7.5494732e1
+ rbm=2.4960521e1
+ irb=1.6315292e-4
+ fc=0.5 cjs=0
.subckt sky130_fd_pr__pnp_05v5_W3p40L3p40_sgp c b e mult=1
q1 c b e c sky130_fd_pr__pnp_05v5_W3p40L3p40_sgp_model
.ends sky130_fd_pr__pnp_05v5_W3p40L3p40_sgp
```

 Its header names the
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

| Part                  | Built                                                                                                                                             | Not built yet                                         |
|-----------------------|---------------------------------------------------------------------------------------------------------------------------------------------------|-------------------------------------------------------|
| sections              | tt                                                                                                                                                | sf ff ss fs ll hh hl lh                               |
| flow steps            | 2 (C(V)), 3, 4 and 6 (forward Gummel), 5 (Early), 7 (saturation Gummel), 8 (RE, open collector), 9 (RC, output), 10 (RB, RBM, IRB, forward Gummel) | 11 to 14                                              |
| playback (use case 1) | every window of the benches' table: C(V), forward Gummel IC, IB and beta(IC), saturation Gummel, Early at 0.65, 0.75 and 0.85 V, output from 0.2 V | none                                                  |
| use cases 2 to 4      |                                                                                                                                                   | temperature, temperature recovery, Delta-VBE          |
| faults                | the bench faults on CJE and IS, the code faults IS x 1000, VAF and VAR exchanged, and small-from-large                                            | XTI with its sign flipped                             |
| samples               | the tt cards and reports of both devices (`doc/samples`)                                                                                          |                                                       |
| release 2             |                                                                                                                                                   | steps 15 to 18, the `_mm` and `mc` sections, npn_05v5 |

The cards of this release carry every parameter of flow steps 2 to 10 at 25 C. The small device's
IRB ends on its bound in step 10, and its report flags it as not decided by the data
(`doc/method.md` section 9).

## 6. Figures

All figures come from run `9b809c82af40aee49fcecd952ebdfdf9be57f4d673375ef2745eddf9a1f9eb15`
(gauge-sgp commit d252f6b), on a machine of 8 cores. The timings are those of the third of three
`make bench` runs of that build, and the cards, parameters and playback figures are those of
`make samples` (`doc/samples`). The kit loads and the whole fit are given in the table below, the
fit held to `--jobs 2`.

| Measurement                                                                                      | Value                          |
|--------------------------------------------------------------------------------------------------|--------------------------------|
| kit load, one ngspice session, the tt section as plain `.include` lines (as gauge-sgp writes it) | 0.248 s                        |
| kit load, one ngspice session, `.lib sky130.lib.spice tt`                                        | 9.361 s (37.7 times the above) |
| `gauge-sgp fit`, both devices at tt, cold cache                                                  | 2.126 s                        |
| `gauge-sgp fit`, both devices at tt, hot cache                                                   | 0.135 s                        |

Each (device, section) was also fitted alone on one core (`--jobs 1`), with the results in the
table below. The budget of architecture section 10 is 2 s a pair cold, and 50 ms a call of flow
step 6. Over the three runs the cold fit of a pair took 1.37 to 2.01 s, so it sits at the budget on
a loaded machine.

| Device                              | Section | ngspice sessions | Cold fit | Hot fit | Step 6, one call                   | Steps 8 to 10                          |
|-------------------------------------|---------|------------------|----------|---------|------------------------------------|----------------------------------------|
| `sky130_fd_pr__pnp_05v5_W0p68L0p68` | tt      | 2                | 1.374 s  | 0.140 s | 25 880 card evaluations in 19.2 ms | 1 227 residual evaluations in 4.2 ms   |
| `sky130_fd_pr__pnp_05v5_W3p40L3p40` | tt      | 2                | 1.535 s  | 0.165 s | 25 185 card evaluations in 21.1 ms | 108 residual evaluations in 1.4 ms     |

The cold fit is mostly ngspice, in the kit's session of every bench and the card's.

The DC parameters at tt are given in the two tables below.

| Device                              | IS          | VAR     | BF    | ISE         | NE    | VAF     | IKF        | NKF    | BR       |
|-------------------------------------|-------------|---------|-------|-------------|-------|---------|------------|--------|----------|
| `sky130_fd_pr__pnp_05v5_W0p68L0p68` | 5.248e-19 A | 1.344 V | 32.55 | 2.394e-17 A | 1.507 | 236.4 V | 1.060e-4 A | 0.4787 | 9.811e-4 |
| `sky130_fd_pr__pnp_05v5_W3p40L3p40` | 3.204e-18 A | 3.761 V | 18.71 | 4.729e-16 A | 1.636 | 114.3 V | 4.237e-4 A | 0.4283 | 3.470e-3 |

| Device                              | RE        | RC        | RB          | RBM       | IRB                       |
|-------------------------------------|-----------|-----------|-------------|-----------|---------------------------|
| `sky130_fd_pr__pnp_05v5_W0p68L0p68` | 223.7 Ohm | 693.2 Ohm | 3.564e4 Ohm | 271.8 Ohm | 1.000e-9 A (on its bound) |
| `sky130_fd_pr__pnp_05v5_W3p40L3p40` | 5.617 Ohm | 100.3 Ohm | 75.49 Ohm   | 24.96 Ohm | 1.632e-4 A                |

The playback of the tt cards against the kit on the unseen C(V) points is given in the table below.
The bound is 5% on each figure.

| Device                              | `cbe_err_pct`               | `cbc_err_pct`               |
|-------------------------------------|-----------------------------|-----------------------------|
| `sky130_fd_pr__pnp_05v5_W0p68L0p68` | 0.0036 % (at VEB = 0.375 V) | 0.1967 % (at VCB = 0.375 V) |
| `sky130_fd_pr__pnp_05v5_W3p40L3p40` | 0.0009 % (at VEB = 0.375 V) | 0.0730 % (at VCB = 0.375 V) |

The worst C(V) points sit at the forward end of each sweep, where the kit's model, unlike the card,
also carries a diffusion capacitance (its transit times). This run did not separate the two.

The playback of the currents at 25 C is given in the table below, one row a curve, with the worst
point of each. The bound is 5% on each figure, and `doc/method.md` section 10 gives the points
judged.

| Curve                          | Figure         | Small device                          | Large device                         |
|--------------------------------|----------------|---------------------------------------|--------------------------------------|
| forward Gummel, IC             | `ic_err_pct`   | 3.905 % (VEB = 0.875 V)               | 0.765 % (VEB = 1.195 V)              |
| forward Gummel, IB             | `ib_err_pct`   | 4.818 % (VEB = 0.825 V)               | 0.198 % (VEB = 0.795 V)              |
| forward Gummel, beta(IC)       | `beta_err_pct` | 4.697 % (IC = 3.13e-4 A)              | 1.478 % (IC = 7.10e-3 A)             |
| saturation Gummel, IB          | `ib_err_pct`   | 4.644 % (VEB = 0.835 V)               | 0.495 % (VEB = 1.075 V)              |
| saturation Gummel, IC          | `ic_err_pct`   | 4.842 % (VEB = 1.205 V)               | 0.677 % (VEB = 1.095 V)              |
| saturation Gummel, IE          | `ic_err_pct`   | 3.609 % (VEB = 0.865 V)               | 0.231 % (VEB = 0.845 V)              |
| Early, VEB = 0.65 V            | `ic_err_pct`   | 0.185 % (VCB = 0)                     | 0.148 % (VCB = 0)                    |
| Early, VEB = 0.75 V            | `ic_err_pct`   | 1.518 % (VCB = 0)                     | 0.184 % (VCB = 0)                    |
| Early, VEB = 0.85 V            | `ic_err_pct`   | 4.686 % (VCB = -4 V)                  | 0.290 % (VCB = -4 V)                 |
| output, IB = 30 nA             | `ic_err_pct`   | 2.621 % IC (VEC = 0.45 V), 0.786 % IE | 0.149 % (VEC = 0.45 V)               |
| output, IB = 300 nA            | `ic_err_pct`   | 4.028 % IC (VEC = 0.45 V), 0.487 % IE | 0.303 % (VEC = 0.40 V)               |
| output, IB = 3 uA              | `ic_err_pct`   | 2.032 % IC (VEC = 5.00 V), 0.083 % IE | 0.220 % (VEC = 0.40 V)               |

On the small device the IE figures of the output curves are taken at VEC = 0.2 V, where
abs(IC) < abs(IB). The small device's figures are the larger ones throughout, and five of them lie
within 0.4 points of the bound. Its kit model carries an ideality above 1 that the card, with
NF = 1, carries through VAR = 1.344 V, and its step 10 fit carries the base current's share of it
through an rbb that falls with IB. Sections 5, 7 and 9 of `doc/method.md` give the reasons.

## 7. Related documents

The flow as built is described step by step in `doc/method.md`. The design review's table is
`doc/design_review.rst`, with the columns id, failing case, severity, fix or reason for none, and
test or run.
