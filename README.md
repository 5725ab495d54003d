# gauge-sgp

## 1. Description

gauge-sgp makes plain SPICE Gummel-Poon (SGP) cards for the sky130 substrate PNP
`sky130_fd_pr__pnp_05v5` at the process sections of the kit's `libs.tech/combined/sky130.lib.spice`.
The cards are meant for the designers who sign off bandgaps and thermal sensors on these devices.
gauge-sgp runs the kit's device model in ngspice, extracts the card by the direct methods of
*Extraction flow of a natural vertical substrate PNP with the SGP model*, step by step, and plays
the card back against the kit on bias points that the fit never saw, at 25 C and, for VBE at
IE = 10 uA, at every temperature of the flow's list from -40 to 150 C. Every number comes from its
own ngspice runs, and nothing is copied from the kit's cards.

Both geometries of the device are covered. They are listed in the table below.

| Device                              | Size  | Pins  | Sign-off configurations (25 C, temperature)                                  |
|-------------------------------------|-------|-------|------------------------------------------------------------------------------|
| `sky130_fd_pr__pnp_05v5_W0p68L0p68` | small | c b e | `signoff/pnp_05v5_W0p68L0p68.toml`, `signoff/pnp_05v5_W0p68L0p68-temp.toml` |
| `sky130_fd_pr__pnp_05v5_W3p40L3p40` | large | c b e | `signoff/pnp_05v5_W3p40L3p40.toml`, `signoff/pnp_05v5_W3p40L3p40-temp.toml` |

The substrate is the collector, and it is tied to c inside the kit's subcircuit.

## 2. Operation

Two commands set up and run the project on a fresh machine. They are given in the table below.

| Command      | Action                                                                                        |
|--------------|-----------------------------------------------------------------------------------------------|
| `make cards` | builds gauge-sgp and makes the cards, with the machine's kit (`$PDK_ROOT/sky130A`) as default |
| `make test`  | builds, passes the tests, makes the cards, checks `signoff/pending` and runs the sign-off     |

Three more targets make the committed samples and the figures of section 6: `make samples` fits both
devices at tt and copies the cards and reports to `doc/samples/`, `make bench` times the kit load,
each (device, section) and the whole fit, and `make table` prints the table of cards from `build/`
(`scripts/table.sh`).

`.ci/run` installs what it uses and calls `make test`. The project needs the tools in the table
below.

| Tool                      | Use                                |
|---------------------------|------------------------------------|
| Rust (cargo)              | builds gauge-sgp from `Cargo.lock` |
| ngspice 45                | all simulations                    |
| sky130A under `$PDK_ROOT` | the reference device models        |
| `signoff`                 | the project's sign-off command     |

`make cards` runs `gauge-sgp fit`. The commands of gauge-sgp are listed in the table below.

| Command                                                                                | Action                                                                              |
|----------------------------------------------------------------------------------------|-------------------------------------------------------------------------------------|
| `gauge-sgp fit [--device D]... [--section S]... [--kit PATH] [--out build] [--jobs N]` | extracts, plays back and writes the cards (default both devices, the nine sections) |
| `gauge-sgp playback --device D --section S [--header FILE]`                            | plays a written card back against the kit at 25 C, printing `name = value` lines    |
| `gauge-sgp vbe-t --device D (--section S \| --corner SECTION_T --header FILE)`         | VEB at IE = 10 uA of a written card against the kit, printing `vbe_err_mv` lines    |
| `gauge-sgp first-held --device D --figure F`                                           | prints the first section where the last fit's figure F held for D                   |
| `gauge-sgp report --device D --section S`                                              | prints the report of a written or rejected card                                     |
| `gauge-sgp check-pending`                                                              | holds `signoff/pending` against the run's misses and cards                          |
| `gauge-sgp verdict --config NAME --log FILE`                                           | judges the last line of one `signoff run` (section 4)                               |

The exit status of `gauge-sgp fit` is given in the table below. `make cards` accepts 0 and 1,
because a run that missed still leaves the written cards and the list of misses.

| Exit status | Meaning                                                                                                |
|-------------|--------------------------------------------------------------------------------------------------------|
| 0           | every requested card was written                                                                       |
| 1           | some cards missed, and they are listed and not written (a parameter out of its range is a miss)        |
| 2           | the fit could not run (a missing kit, section, device or ngspice, a simulator error, an unparsed line) |

With no `--section`, the fit runs every section of the kit whose two Monte Carlo switches are 0, in
the kit's order: tt sf ff ss fs ll hh hl lh. Sections with a Monte Carlo switch at 1 (the `_mm`
sections and `mc`) are refused with exit 2, as is an unknown device or section, and nothing is
written. The (device, section) pairs run in parallel,
at most `--jobs` at once (the cores by default). Each pair runs two ngspice sessions of one thread,
one for all the kit's benches and one for all the card's. The kit's session runs the forward Gummel
and the VBE(T) bench at each of the flow's nine temperatures (-40 -20 0 25 50 75 100 125 150 C)
and every other bench at 25 C. The card's session runs its VBE(T) bench at the nine temperatures
and every other bench at 25 C. A clean session is kept in `build/cache`,
keyed by the SHA-256 of the deck text, the included files, the seed, the ngspice version line and
the session's `.spiceinit`. The session's deck sets ngspice's seed (`.option seed=N`) from the
session's seed.

## 3. Outputs

`gauge-sgp fit` writes the files in the table below, under `build/`.

| File                                   | Contents                                                                                                              |
|----------------------------------------|-----------------------------------------------------------------------------------------------------------------------|
| `cards/DEVICE/SECTION.spice`           | the card                                                                                                              |
| `reports/DEVICE/SECTION.md`            | the card's report (each parameter's step, curve, data range, points and fit figure, the playback figures, the run id) |
| `cards/DEVICE/corners.toml`            | one signoff corner for each written card, at 25 C                                                                     |
| `cards/DEVICE/corners-temp.toml`       | nine signoff corners for each written card, `SECTION_T` at each temperature of the flow's list (`tt_m40`, `tt_150`)   |
| `figures/DEVICE/SECTION.tsv`           | every figure judged in the fit of one (device, section), with whether it held                                         |
| `rejected/DEVICE/SECTION.spice`, `.md` | a card that missed, and its report, for inspection                                                                    |
| `misses/DEVICE/SECTION.tsv`            | the misses of one (device, section)                                                                                   |
| `misses.tsv`                           | all misses, assembled from the files above                                                                            |

A card holds a `.model` (level=1, nf=1, tlev=0, tlevc=0, tnom=25) with the temperature parameters
EG, XTI, XTB, TIKF1 and TIKF2, and a subcircuit
`DEVICE_sgp c b e` that ties the substrate to c, as the kit's subcircuit does. The large device's
tt card of run 14eacc8a is shown below, without its header comments. It is committed whole, with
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
+ ikf=4.1994217e-4
+ nkf=4.2664550e-1
+ br=3.4697644e-3
+ re=5.6640252e0
+ rc=9.9791135e1
+ rb=7.4899963e1
+ rbm=2.4904862e1
+ irb=1.6375494e-4
+ fc=0.5 cjs=0
.subckt sky130_fd_pr__pnp_05v5_W3p40L3p40_sgp c b e mult=1
q1 c b e c sky130_fd_pr__pnp_05v5_W3p40L3p40_sgp_model
.ends sky130_fd_pr__pnp_05v5_W3p40L3p40_sgp
```

Its header names the kit and its SHA-256, the ngspice version, the gauge-sgp commit, the run id,
the temperatures and the bias ranges played back, and states that points above 125 C extrapolate
the kit's models. A netlist uses the card by naming `DEVICE_sgp` in its instances.
Including the file alone leaves instances of the kit's name on the kit's model.

Each fit of a (device, section) writes its own miss file, which is removed or rewritten when that
pair runs again. `build/misses.tsv` and the printed lines of the form
`MISS DEVICE SECTION[/TEMP] FIGURE VALUE (bound B) at WHERE` are assembled from all of them. A
miss is keyed by (device, section), at any temperature. A card is written only when every
parameter lies in its range, every figure of use case 1 holds at 25 C and VEB at IE = 10 uA holds
at all nine temperatures. A card that misses anywhere is not written, and it stands on
`signoff/pending` as one `gauge-sgp:cards:DEVICE/SECTION/present` row.

No Liberty, SPEF or SDF is written, so OpenSTA and Yosys have nothing to read here. The cards are
played back in ngspice against the kit's transistor-level device instead, by gauge-sgp itself and
again by `signoff` at its corner headers.

## 4. Sign-off

`signoff` is the project's sign-off command. Only **SIGNOFF PASS**, the last line of `signoff run`,
is signed off. Each device has two configurations, listed in the table below. Each includes the
corners file of section 3 that its name gives, and gauge-sgp reads every bound from the files that
the configurations include.

| Configuration         | Corners                                      | Bench                                         | Rows                                                                    |
|-----------------------|----------------------------------------------|-----------------------------------------------|-------------------------------------------------------------------------|
| `signoff/DEVICE.toml`      | `corners.toml`, each written card at 25 C     | `gauge-sgp playback ... --header $SIGNOFF_HEADER` | `cbe_err`, `cbc_err`, `ic_err`, `ib_err`, `beta_err` (5% each), locked |
| `signoff/DEVICE-temp.toml` | `corners-temp.toml`, each written card at the nine temperatures | `gauge-sgp vbe-t ... --corner $SIGNOFF_CORNER --header $SIGNOFF_HEADER` | `vbe_err` (1 mV), written in the configuration until the lock takes it |

The 25 C configuration includes its locked limits file, a copy of the team's lock, which
`signoff run` compares with it. Each bench prints `name = value` lines, and signoff judges every
value printed under a name. The playback bench takes the kit from signoff's corner header instead
of the section and refuses a header unless it holds a single `.temp` line, at 25 C. The VBE(T)
bench takes the section and the temperature from the corner's name, refuses a header whose `.temp`
is not that temperature, and lists `vbe_err_mv` in `as_printed`, because a clean error far below
1 mV would otherwise read to signoff as a unit error.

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

The code faults stand in the large device's 25 C configuration, each a patch under `tests/faults/`
whose first line says that it is a deliberate test bug. signoff applies the patch to a copy of the
project, runs `cargo build --release --locked`, and then `tests/faults/caught.sh DEVICE FIGURE`.
That script asks `gauge-sgp first-held` for the first section, in the kit's order, where the clean
run judged FIGURE for DEVICE and it held everywhere, whether that card was written or withheld for
another figure (read from `build/figures/`). It fits DEVICE at that section alone and exits 1 with
the fit's MISS line only when FIGURE missed by value. It exits 0 when the figure held, and 2,
printing no MISS line, when the fit could not run or no section qualifies. The code faults are
listed in the table below.

| Fault               | Patch                     | Caught by                                                       |
|---------------------|---------------------------|-----------------------------------------------------------------|
| IS x 1000           | `is_off_by_1000.patch`    | `ic_err_pct` on the large device                                |
| VAF and VAR exchanged | `vaf_var_exchanged.patch` | `ic_err_pct` on the large device                              |
| small card fitted from the large device's sweeps | `small_from_large.patch` | `ic_err_pct` on the small device at 25 C, where it held though no small card is written |
| XTI with its sign flipped | `xti_sign_flipped.patch` | `vbe_err_mv` on the large device, away from 25 C              |

Three bench faults stand in the large device's configurations. In signoff's faults check, the
build of each damages the written large cards with a `sed` on `build/cards/`. A changed CJE must
fail `spec:cbe_err` and a changed IS `spec:ic_err` in the 25 C configuration, and a changed EG must
fail `spec:vbe_err` in the temperature one. TNOM = 25 C leaves EG without effect at 25 C, so that
fault is caught at the other eight temperatures. Each shows that its bench runs the card in the
card's arm, and not the kit in both arms.

## 5. Status

The parts of the project that are built, and those that are not yet, are listed in the table below.
Each part not built is a row of `signoff/pending`.

| Part                  | Built                                                                                                                                                                            | Not built yet                                          |
|-----------------------|----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|--------------------------------------------------------|
| sections              | tt sf ff ss fs ll hh hl lh, 13 of 18 cards written (section 6)                                                                                                                   | the 5 cards that miss, each a row of `signoff/pending` |
| flow steps            | 2 (C(V)), 3, 4 and 6 (forward Gummel), 5 (Early), 7 (saturation Gummel), 8 (RE, open collector), 9 (RC, output), 10 (RB, RBM, IRB, forward Gummel), 6 again with the resistances | 11 to 14                                               |
| playback (use case 1) | every window of the benches' table: C(V), forward Gummel IC, IB and beta(IC), saturation Gummel, Early at 0.65, 0.75 and 0.85 V, output from 0.2 V                               | none                                                   |
| use cases 2 to 4      |                                                                                                                                                                                  | temperature, temperature recovery, Delta-VBE           |
| faults                | the bench faults on CJE and IS, the code faults IS x 1000, VAF and VAR exchanged, and small-from-large                                                                           | XTI with its sign flipped                              |
| samples               | the tt cards and reports of both devices (`doc/samples`)                                                                                                                         |                                                        |
| release 2             |                                                                                                                                                                                  | steps 15 to 18, the `_mm` and `mc` sections, npn_05v5  |

The cards of this release carry every parameter of flow steps 2 to 10 at 25 C, with step 6's knee
finalized on the card's own resistances. The small device's IRB ends on its bound in step 10, and
its report flags it as not decided by the data (`doc/method.md` section 9).

## 6. Figures

All figures come from run `14eacc8af2bfacd14ce4c2a267b0128fd2a23dc9d2a56113a0b6b027e8e51f5f`
(gauge-sgp commit 6bc3b68) on a machine of 8 cores shared with other work (load about 4.5). The
timings are those of one `make bench` of that build, the table of cards is `make table` on the
`make cards` of that build, and the tt figures are those of `make samples` (`doc/samples`).

The cards of the nine sections are listed in the table below, as `scripts/table.sh` printed it. A
written card's worst figure is the worst playback figure against its bound, and a missed card's is
its worst miss. The misses stand on `signoff/pending` with their figures, and `doc/method.md`
sections 10 and 12 give their causes.

| device              | section | card    | worst figure | value    | bound                                                                                              | worst at                                                                                                                                 |
|---------------------|---------|---------|--------------|----------|----------------------------------------------------------------------------------------------------|------------------------------------------------------------------------------------------------------------------------------------------|
| pnp_05v5_W0p68L0p68 | tt      | written | ib_err_pct   | 4.8202 % | 5 %                                                                                                | forward Gummel (VCB = 0) at VEB = 0.825 V, 25 C                                                                                          |
| pnp_05v5_W0p68L0p68 | sf      | written | beta_err_pct | 4.1659 % | 5 %                                                                                                | forward Gummel (VCB = 0) at IC = 6.044e-5 A (kit VEB = 0.915 V), 25 C                                                                    |
| pnp_05v5_W0p68L0p68 | ff      | written | ib_err_pct   | 4.5814 % | 5 %                                                                                                | forward Gummel (VCB = 0) at VEB = 0.825 V, 25 C                                                                                          |
| pnp_05v5_W0p68L0p68 | ss      | missed  | ic_err_pct   | 6.6604   | max 5                                                                                              | saturation Gummel (VCB = +0.5 V) IC at VEB = 1.265 V, 25 C                                                                               |
| pnp_05v5_W0p68L0p68 | fs      | missed  | ic_err_pct   | 9.7734   | max 5                                                                                              | saturation Gummel (VCB = +0.5 V) IC at VEB = 1.365 V, 25 C                                                                               |
| pnp_05v5_W0p68L0p68 | ll      | written | ic_err_pct   | 4.8393 % | 5 %                                                                                                | Early (VEB = 0.850 V) at VCB = -4.000 V, 25 C                                                                                            |
| pnp_05v5_W0p68L0p68 | hh      | missed  | ic_err_pct   | 5.2455   | max 5                                                                                              | saturation Gummel (VCB = +0.5 V) IC at VEB = 1.205 V, 25 C                                                                               |
| pnp_05v5_W0p68L0p68 | hl      | missed  | ic_err_pct   | 5.2455   | max 5                                                                                              | saturation Gummel (VCB = +0.5 V) IC at VEB = 1.205 V, 25 C                                                                               |
| pnp_05v5_W0p68L0p68 | lh      | written | ic_err_pct   | 4.8393 % | 5 %                                                                                                | Early (VEB = 0.850 V) at VCB = -4.000 V, 25 C                                                                                            |
| pnp_05v5_W3p40L3p40 | tt      | written | ib_err_pct   | 0.5512 % | 5 %                                                                                                | saturation Gummel (VCB = +0.5 V) IB at VEB = 1.105 V, 25 C                                                                               |
| pnp_05v5_W3p40L3p40 | sf      | written | ic_err_pct   | 1.1265 % | 5 %                                                                                                | saturation Gummel (VCB = +0.5 V) IC at VEB = 1.045 V, 25 C                                                                               |
| pnp_05v5_W3p40L3p40 | ff      | written | ib_err_pct   | 0.3547 % | 5 %                                                                                                | saturation Gummel (VCB = +0.5 V) IB at VEB = 1.175 V, 25 C                                                                               |
| pnp_05v5_W3p40L3p40 | ss      | written | ib_err_pct   | 0.8277 % | 5 %                                                                                                | saturation Gummel (VCB = +0.5 V) IB at VEB = 1.175 V, 25 C                                                                               |
| pnp_05v5_W3p40L3p40 | fs      | missed  | RC           | 101.5100 | steps 9 and 10 give back the RC, RB, RBM and IRB held by step 6's finalization within 1e-5 of each | the trial of least RC gap of 13 trial RC: RC held 9.800974e1 Ohm, step 9 1.015100e2 Ohm; largest relative gap of RB, RBM and IRB 1.25e-1 |
| pnp_05v5_W3p40L3p40 | ll      | written | ib_err_pct   | 0.5021 % | 5 %                                                                                                | saturation Gummel (VCB = +0.5 V) IB at VEB = 1.135 V, 25 C                                                                               |
| pnp_05v5_W3p40L3p40 | hh      | written | ib_err_pct   | 0.5686 % | 5 %                                                                                                | saturation Gummel (VCB = +0.5 V) IB at VEB = 1.095 V, 25 C                                                                               |
| pnp_05v5_W3p40L3p40 | hl      | written | ib_err_pct   | 0.5686 % | 5 %                                                                                                | saturation Gummel (VCB = +0.5 V) IB at VEB = 1.095 V, 25 C                                                                               |
| pnp_05v5_W3p40L3p40 | lh      | written | ib_err_pct   | 0.5021 % | 5 %                                                                                                | saturation Gummel (VCB = +0.5 V) IB at VEB = 1.135 V, 25 C                                                                               |

The kit loads and the whole fit are given in the table below, the fit held to `--jobs 2`. The
architecture's budgets are 60 s for the whole fit cold on 2 cores and 5 s hot.

| Measurement                                                                                      | Value                           |
|--------------------------------------------------------------------------------------------------|---------------------------------|
| kit load, one ngspice session, the tt section as plain `.include` lines (as gauge-sgp writes it) | 0.361 s                         |
| kit load, one ngspice session, `.lib sky130.lib.spice tt`                                        | 10.501 s (29.1 times the above) |
| `gauge-sgp fit`, 2 devices x 9 sections, cold cache                                              | 22.535 s                        |
| `gauge-sgp fit`, 2 devices x 9 sections, hot cache                                               | 5.309 s (over the 5 s budget)   |

Each (device, section) was also fitted alone on one core (`--jobs 1`), with the results in the
table below. The budget is 2 s a pair cold, and 50 ms a call of flow step 6. Every pair took 2.27 to
3.29 s cold, over its budget, and both budgets stand on `signoff/pending`. Step 6's finalization
with steps 8 to 10 (`doc/method.md` section 10) takes 0.30 to 1.18 s of it and runs hot as well,
and the ngspice sessions take the rest.

| Device              | Section | Cold fit | Hot fit | Step 6, one call | Trial RC | Finalization and steps 8 to 10 |
|---------------------|---------|----------|---------|------------------|----------|--------------------------------|
| pnp_05v5_W0p68L0p68 | tt      | 2.322 s  | 0.491 s | 23.3 ms          | 3        | 362.6 ms                       |
| pnp_05v5_W0p68L0p68 | sf      | 2.451 s  | 0.516 s | 24.2 ms          | 3        | 353.4 ms                       |
| pnp_05v5_W0p68L0p68 | ff      | 2.530 s  | 0.570 s | 23.0 ms          | 3        | 344.2 ms                       |
| pnp_05v5_W0p68L0p68 | ss      | 2.270 s  | 0.507 s | 22.9 ms          | 3        | 338.7 ms                       |
| pnp_05v5_W0p68L0p68 | fs      | 2.455 s  | 0.608 s | 22.4 ms          | 4        | 447.1 ms                       |
| pnp_05v5_W0p68L0p68 | ll      | 2.517 s  | 0.521 s | 22.8 ms          | 3        | 344.4 ms                       |
| pnp_05v5_W0p68L0p68 | hh      | 2.334 s  | 0.632 s | 19.4 ms          | 3        | 338.7 ms                       |
| pnp_05v5_W0p68L0p68 | hl      | 2.416 s  | 0.537 s | 21.6 ms          | 3        | 346.8 ms                       |
| pnp_05v5_W0p68L0p68 | lh      | 2.596 s  | 0.502 s | 25.8 ms          | 3        | 384.4 ms                       |
| pnp_05v5_W3p40L3p40 | tt      | 2.593 s  | 0.531 s | 23.6 ms          | 4        | 382.4 ms                       |
| pnp_05v5_W3p40L3p40 | sf      | 2.337 s  | 0.476 s | 26.8 ms          | 3        | 295.0 ms                       |
| pnp_05v5_W3p40L3p40 | ff      | 2.341 s  | 0.565 s | 22.3 ms          | 4        | 425.3 ms                       |
| pnp_05v5_W3p40L3p40 | ss      | 2.991 s  | 1.089 s | 21.4 ms          | 10       | 907.5 ms                       |
| pnp_05v5_W3p40L3p40 | fs      | 3.294 s  | 1.321 s | 26.4 ms          | 13       | 1176.9 ms                      |
| pnp_05v5_W3p40L3p40 | ll      | 2.599 s  | 0.576 s | 26.2 ms          | 4        | 481.3 ms                       |
| pnp_05v5_W3p40L3p40 | hh      | 2.435 s  | 0.543 s | 35.6 ms          | 4        | 390.0 ms                       |
| pnp_05v5_W3p40L3p40 | hl      | 2.499 s  | 0.493 s | 21.0 ms          | 4        | 368.2 ms                       |
| pnp_05v5_W3p40L3p40 | lh      | 2.533 s  | 0.548 s | 25.2 ms          | 4        | 387.7 ms                       |

The DC parameters at tt are given in the two tables below.

| Device                              | IS          | VAR     | BF    | ISE         | NE    | VAF     | IKF        | NKF    | BR       |
|-------------------------------------|-------------|---------|-------|-------------|-------|---------|------------|--------|----------|
| `sky130_fd_pr__pnp_05v5_W0p68L0p68` | 5.248e-19 A | 1.344 V | 32.55 | 2.394e-17 A | 1.507 | 236.4 V | 1.059e-4 A | 0.4783 | 9.811e-4 |
| `sky130_fd_pr__pnp_05v5_W3p40L3p40` | 3.204e-18 A | 3.761 V | 18.71 | 4.729e-16 A | 1.636 | 114.3 V | 4.199e-4 A | 0.4267 | 3.470e-3 |

| Device                              | RE        | RC        | RB          | RBM       | IRB                       |
|-------------------------------------|-----------|-----------|-------------|-----------|---------------------------|
| `sky130_fd_pr__pnp_05v5_W0p68L0p68` | 223.8 Ohm | 693.4 Ohm | 3.559e4 Ohm | 271.7 Ohm | 1.000e-9 A (on its bound) |
| `sky130_fd_pr__pnp_05v5_W3p40L3p40` | 5.664 Ohm | 99.79 Ohm | 74.90 Ohm   | 24.90 Ohm | 1.638e-4 A                |

The playback of the tt cards against the kit on the unseen C(V) points is given in the table below.
The bound is 5% on each figure.

| Device                              | `cbe_err_pct`               | `cbc_err_pct`               |
|-------------------------------------|-----------------------------|-----------------------------|
| `sky130_fd_pr__pnp_05v5_W0p68L0p68` | 0.0036 % (at VEB = 0.375 V) | 0.1965 % (at VCB = 0.375 V) |
| `sky130_fd_pr__pnp_05v5_W3p40L3p40` | 0.0009 % (at VEB = 0.375 V) | 0.0729 % (at VCB = 0.375 V) |

The worst C(V) points sit at the forward end of each sweep, where the kit's model, unlike the card,
also carries a diffusion capacitance (its transit times). This run did not separate the two.

The playback of the tt cards' currents at 25 C is given in the table below, one row a curve, with
the worst point of each. The bound is 5% on each figure, and `doc/method.md` section 11 gives the
points judged.

| Curve                    | Figure         | Small device                          | Large device             |
|--------------------------|----------------|---------------------------------------|--------------------------|
| forward Gummel, IC       | `ic_err_pct`   | 3.923 % (VEB = 0.875 V)               | 0.242 % (VEB = 0.865 V)  |
| forward Gummel, IB       | `ib_err_pct`   | 4.820 % (VEB = 0.825 V)               | 0.197 % (VEB = 0.795 V)  |
| forward Gummel, beta(IC) | `beta_err_pct` | 4.526 % (IC = 7.53e-5 A)              | 0.347 % (IC = 8.01e-4 A) |
| saturation Gummel, IB    | `ib_err_pct`   | 4.648 % (VEB = 0.835 V)               | 0.551 % (VEB = 1.105 V)  |
| saturation Gummel, IC    | `ic_err_pct`   | 4.748 % (VEB = 1.205 V)               | 0.241 % (VEB = 0.865 V)  |
| saturation Gummel, IE    | `ic_err_pct`   | 3.620 % (VEB = 0.865 V)               | 0.220 % (VEB = 0.855 V)  |
| Early, VEB = 0.65 V      | `ic_err_pct`   | 0.185 % (VCB = 0)                     | 0.148 % (VCB = 0)        |
| Early, VEB = 0.75 V      | `ic_err_pct`   | 1.518 % (VCB = 0)                     | 0.198 % (VCB = 0)        |
| Early, VEB = 0.85 V      | `ic_err_pct`   | 4.692 % (VCB = -4 V)                  | 0.276 % (VCB = -4 V)     |
| output, IB = 30 nA       | `ic_err_pct`   | 2.622 % IC (VEC = 0.45 V), 0.786 % IE | 0.150 % (VEC = 0.45 V)   |
| output, IB = 300 nA      | `ic_err_pct`   | 4.031 % IC (VEC = 0.45 V), 0.488 % IE | 0.308 % (VEC = 0.40 V)   |
| output, IB = 3 uA        | `ic_err_pct`   | 2.039 % IC (VEC = 5.00 V), 0.081 % IE | 0.255 % (VEC = 0.40 V)   |

With step 6 finalized on the card's resistances, the large device's worst tt figure fell from
1.48% (beta at the top of the sweep, run 9b809c82) to 0.55%. On the small device the IE figures of
the output curves are taken at VEC = 0.2 V, where abs(IC) < abs(IB). The small device's figures are
the larger ones throughout, and at tt five of them lie within 0.5 points of the bound. Its kit model
carries an ideality above 1 that the card, with NF = 1, carries through VAR = 1.344 V, and its step
10 fit carries the base current's share of it through an rbb that falls with IB. Sections 5, 7, 9
and 12 of `doc/method.md` give the reasons.

## 7. Related documents

The flow as built is described step by step in `doc/method.md`. The design review's table is
`doc/design_review.rst`, with the columns id, failing case, severity, fix or reason for none, and
test or run.
