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

| Device                              | Size  | Pins  | Sign-off configurations (25 C, temperature)                                 |
|-------------------------------------|-------|-------|-----------------------------------------------------------------------------|
| `sky130_fd_pr__pnp_05v5_W0p68L0p68` | small | c b e | `signoff/pnp_05v5_W0p68L0p68.toml`, `signoff/pnp_05v5_W0p68L0p68-temp.toml` |
| `sky130_fd_pr__pnp_05v5_W3p40L3p40` | large | c b e | `signoff/pnp_05v5_W3p40L3p40.toml`, `signoff/pnp_05v5_W3p40L3p40-temp.toml` |

The substrate is the collector, and it is tied to c inside the kit's subcircuit.

## 2. Operation

Two commands set up and run the project on a fresh machine. They are given in the table below.

| Command      | Action                                                                                        |
|--------------|-----------------------------------------------------------------------------------------------|
| `make cards` | builds gauge-sgp and makes the cards, with the machine's kit (`$PDK_ROOT/sky130A`) as default |
| `make test`  | builds, passes the tests, makes the cards, checks `signoff/pending` and runs the sign-off     |

Four more targets make the committed samples and the figures of section 6. `make samples` fits both
devices at tt and copies the cards and reports to `doc/samples/`. `make bench` times the kit load,
each (device, section), the whole fit and the floor of one pair. `make table` prints the table of
cards and the C(V) errors of every card played back from `build/` (`scripts/table.sh`). `make floor`
runs `gauge-sgp floor` for every missed card of the last fit and for tt of both devices, `JOBS` at
once (two by default), and prints one `FLOOR` line a pair (`scripts/floor.sh`). It exits 2 when a
floor could not run.

`.ci/run` installs what it uses and calls `make test`. The project needs the tools in the table
below.

| Tool                      | Use                                |
|---------------------------|------------------------------------|
| Rust (cargo)              | builds gauge-sgp from `Cargo.lock` |
| ngspice 45                | all simulations                    |
| sky130A under `$PDK_ROOT` | the reference device models        |
| `signoff`                 | the project's sign-off command     |

`make cards` runs `gauge-sgp fit`. The commands of gauge-sgp are listed in the table below.

| Command                                                                                | Action                                                                                                        |
|----------------------------------------------------------------------------------------|---------------------------------------------------------------------------------------------------------------|
| `gauge-sgp fit [--device D]... [--section S]... [--kit PATH] [--out build] [--jobs N]` | extracts, plays back and writes the cards (default both devices, the nine sections)                           |
| `gauge-sgp playback --device D --section S [--header FILE]`                            | plays a written card back against the kit at 25 C, printing `name = value` lines                              |
| `gauge-sgp vbe-t --device D (--section S \| --corner SECTION_T --header FILE)`         | VEB at IE = 10 uA of a written card against the kit, printing `vbe_err_mv` lines                              |
| `gauge-sgp floor --device D --section S`                                               | the floor of an NF = 1 card from the flow's card of the last fit, to `build/floor/` (architecture section 5b) |
| `gauge-sgp first-held --device D --figure F`                                           | prints the first section where the last fit's figure F held for D                                             |
| `gauge-sgp report --device D --section S`                                              | prints the report of a written or rejected card                                                               |
| `gauge-sgp check-pending`                                                              | holds `signoff/pending` against the run's misses and cards                                                    |
| `gauge-sgp verdict --config NAME --log FILE`                                           | judges the last line of one `signoff run` (section 4)                                                         |

The exit status of `gauge-sgp fit` is given in the table below. `make cards` accepts 0 and 1,
because a run that missed still leaves the written cards and the list of misses.

| Exit status | Meaning                                                                                                |
|-------------|--------------------------------------------------------------------------------------------------------|
| 0           | every requested card was written                                                                       |
| 1           | some cards missed, and they are listed and not written (a parameter out of its range is a miss)        |
| 2           | the fit could not run (a missing kit, section, device or ngspice, a simulator error, an unparsed line) |

`gauge-sgp floor` exits 0 when its floor and its verdict are decided, and 1 when its search reached
its count limit or its verdict is undecided.
It exits 2 when it could not run, for a missing or garbled card or curve, or when sgp.rs and ngspice
lie more than 0.1% apart on the floor card.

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

`gauge-sgp fit` writes the first eight files in the table below, under `build/`. `gauge-sgp floor`
writes the floor card and its report, and `make floor` writes the summary.

| File                                   | Contents                                                                                                                              |
|----------------------------------------|---------------------------------------------------------------------------------------------------------------------------------------|
| `cards/DEVICE/SECTION.spice`           | the card                                                                                                                              |
| `reports/DEVICE/SECTION.md`            | the card's report (each parameter's step, curve, data range, points and fit figure, the playback figures, the run id)                 |
| `cards/DEVICE/corners.toml`            | one signoff corner for each written card, at 25 C                                                                                     |
| `cards/DEVICE/corners-temp.toml`       | nine signoff corners for each written card, `SECTION_T` at each temperature of the flow's list (`tt_m40`, `tt_150`)                   |
| `figures/DEVICE/SECTION.tsv`           | every figure judged in the fit of one (device, section), with whether it held                                                         |
| `rejected/DEVICE/SECTION.spice`, `.md` | a card that missed, and its report, for inspection                                                                                    |
| `misses/DEVICE/SECTION.tsv`            | the misses of one (device, section)                                                                                                   |
| `misses.tsv`                           | all misses, assembled from the files above                                                                                            |
| `floor/DEVICE/SECTION.spice`, `.md`    | the floor card, never a card of the flow, and its report, which sets the flow's card and the floor card side by side with the verdict |
| `floor/summary.txt`                    | the `FLOOR` line of each pair that `make floor` ran, or the reason it could not run                                                   |

A card holds a `.model` (level=1, nf=1, tlev=0, tlevc=0, tnom=25) with the temperature parameters
EG, XTI, XTB, TIKF1 and TIKF2, and a subcircuit
`DEVICE_sgp c b e` that ties the substrate to c, as the kit's subcircuit does. The large device's
tt card of run 167eb09b is shown below, without its header comments. It is committed whole, with
its report, in `doc/samples/`, beside the small device's tt report, which is marked not written.

```
.model sky130_fd_pr__pnp_05v5_W3p40L3p40_sgp_model pnp level=1 nf=1 tlev=0 tlevc=0 tnom=25
+ cje=9.9034652e-15
+ vje=7.4877633e-1
+ mje=2.9999480e-1
+ cjc=1.4403440e-14
+ vjc=5.5207252e-1
+ mjc=2.3999431e-1
+ is=3.2038597e-18
+ var=3.7612320e0
+ bf=1.8713839e1
+ ise=4.7285150e-16
+ ne=1.6361745e0
+ vaf=1.1425488e2
+ ikf=4.1994217e-4
+ nkf=4.2664550e-1
+ br=3.4697644e-3
+ re=5.6640250e0
+ rc=9.9791134e1
+ rb=7.4899961e1
+ rbm=2.4904862e1
+ irb=1.6375497e-4
+ eg=1.1201281e0
+ xti=5.1532750e0
+ xtb=1.6668149e0
+ tikf1=-2.4356251e-3
+ tikf2=2.1986225e-7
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

| Configuration              | Corners                                                         | Bench                                                                   | Rows                                                                   |
|----------------------------|-----------------------------------------------------------------|-------------------------------------------------------------------------|------------------------------------------------------------------------|
| `signoff/DEVICE.toml`      | `corners.toml`, each written card at 25 C                       | `gauge-sgp playback ... --header $SIGNOFF_HEADER`                       | `cbe_err`, `cbc_err`, `ic_err`, `ib_err`, `beta_err` (5% each), locked |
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

| Fault                                            | Patch                     | Caught by                                                                                |
|--------------------------------------------------|---------------------------|------------------------------------------------------------------------------------------|
| IS x 1000                                        | `is_off_by_1000.patch`    | `ic_err_pct` on the large device                                                         |
| VAF and VAR exchanged                            | `vaf_var_exchanged.patch` | `ic_err_pct` on the large device                                                         |
| small card fitted from the large device's sweeps | `small_from_large.patch`  | `cbe_err_pct` on the small device at 25 C, where it held though no small card is written |
| XTI with its sign flipped                        | `xti_sign_flipped.patch`  | `vbe_err_mv` on the large device, away from 25 C                                         |

Three bench faults stand in the large device's configurations. In signoff's faults check, the
build of each damages the written large cards with a `sed` on `build/cards/`. A changed CJE must
fail `spec:cbe_err` and a changed IS `spec:ic_err` in the 25 C configuration, and a changed EG must
fail `spec:vbe_err` in the temperature one. TNOM = 25 C leaves EG without effect at 25 C, so that
fault is caught at the other eight temperatures. Each shows that its bench runs the card in the
card's arm, and not the kit in both arms.

## 5. Status

The parts of the project that are built, and those that are not yet, are listed in the table below.
Each part not built is a row of `signoff/pending`.

| Part                            | Built                                                                                                                                                                                                                                                                                                                     | Not built yet                                           |
|---------------------------------|---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|---------------------------------------------------------|
| sections                        | tt sf ff ss fs ll hh hl lh, 8 of 18 cards written (section 6)                                                                                                                                                                                                                                                             | the 10 cards that miss, each a row of `signoff/pending` |
| flow steps                      | in the flow's order: 2 (C(V), item 5's least squares included), 3 and 4 (forward Gummel), 5 (Early), 6 (forward Gummel), 7 (saturation Gummel), 8 (RE, open collector), 9 (RC, output), 10 (RB, RBM and IRB, or the nested form, forward Gummel), 6 again with the resistances, 12 (EG, XTI), 13 (XTB), 14 (TIKF1, TIKF2) | 11                                                      |
| playback (use case 1)           | every window of the benches' table: C(V), forward Gummel IC, IB and beta(IC), saturation Gummel, Early at 0.65, 0.75 and 0.85 V, output from 0.2 V                                                                                                                                                                        | none                                                    |
| use case 2                      | VEB at IE = 10 uA at the nine temperatures, in the fit and in signoff's temperature configurations                                                                                                                                                                                                                        | none                                                    |
| use cases 3 and 4               |                                                                                                                                                                                                                                                                                                                           | temperature recovery, Delta-VBE                         |
| floor (architecture section 5b) | `gauge-sgp floor` and `make floor`, run on every missed card and on both tt cards (section 6.1)                                                                                                                                                                                                                           |                                                         |
| faults                          | the bench faults on CJE, IS and EG, the code faults IS x 1000, VAF and VAR exchanged, small-from-large and XTI with its sign flipped                                                                                                                                                                                      |                                                         |
| samples                         | the large device's tt card and report, and the small device's tt report marked not written (`doc/samples`)                                                                                                                                                                                                                |                                                         |
| release 2                       |                                                                                                                                                                                                                                                                                                                           | steps 15 to 18, the `_mm` and `mc` sections, npn_05v5   |

The cards of this release carry every parameter of flow steps 2 to 10 at 25 C and the temperature
parameters of steps 12 to 14 with TLEV = 0. Step 2's junction parameters are finalized by least
squares on the C(V) fit points below FC*VJ, and the finalized values are kept only where they lower
the worst capacitance error. Step 6's knee is finalized on the card's own resistances. Where step
10's IRB form leaves a parameter on its search bound, step 10 fits the nested form instead, a
constant base resistance with RBM = RB and no IRB. A parameter of steps 8 to 10 that still ends on
its bound is a miss. The small device's step 10 takes the nested form in all nine sections, where
its IRB had ended on its 1 nA bound before, and no card of the small device is written
(`doc/method.md` section 9). The floor of every missed card says "flow short". In each of those
ten (device, section) pairs a plain SGP card with NF = 1 holds use case 1 at 25 C, so it is the
flow's direct methods that fall short there, and not the model form (section 6.1).

## 6. Figures

Every figure but the timings comes from run
`167eb09bfcc07adfb8fd720c38d5e27d45dc1986782282ec94ef95dd72c577c0` (gauge-sgp commit 4cc7a27, a
clean tree) on a machine of 8 cores shared with other work. The tables of cards and of C(V) errors
are `make table` on the `make cards` of that build, the tt figures are those of `make samples`
(`doc/samples`), and the floors are those of run 658fe0e6 (section 6.1). The timings are those of
one `make bench`, run `8ee7979d34ac92d176f6d7063e794f2813ebd3edf1524737573a4593f9a3e416`, with the
load average beside each. That run was built from the sources of commit 4cc7a27 in a tree whose
`doc/samples` had just been remade, so its run line names the commit as `4cc7a27-dirty`.

The cards of the nine sections are listed in the table below, as `scripts/table.sh` printed it. A
written card's worst figure is the worst figure against its bound, over the playback at 25 C and
VEB at IE = 10 uA at the nine temperatures, and a missed card's is its worst miss. The misses stand
on `signoff/pending` with their figures, and `doc/method.md` sections 10, 11 and 13 give their
causes.

| device              | section | card    | worst figure | value     | bound | worst at                                                              |
|---------------------|---------|---------|--------------|-----------|-------|-----------------------------------------------------------------------|
| pnp_05v5_W0p68L0p68 | tt      | missed  | ib_err_pct   | 9.5930    | max 5 | saturation Gummel (VCB = +0.5 V) IB at VEB = 0.865 V, 25 C            |
| pnp_05v5_W0p68L0p68 | sf      | missed  | ib_err_pct   | 8.0174    | max 5 | saturation Gummel (VCB = +0.5 V) IB at VEB = 0.855 V, 25 C            |
| pnp_05v5_W0p68L0p68 | ff      | missed  | ib_err_pct   | 9.2091    | max 5 | saturation Gummel (VCB = +0.5 V) IB at VEB = 0.865 V, 25 C            |
| pnp_05v5_W0p68L0p68 | ss      | missed  | ib_err_pct   | 10.0053   | max 5 | saturation Gummel (VCB = +0.5 V) IB at VEB = 0.875 V, 25 C            |
| pnp_05v5_W0p68L0p68 | fs      | missed  | ib_err_pct   | 10.6355   | max 5 | saturation Gummel (VCB = +0.5 V) IB at VEB = 0.875 V, 25 C            |
| pnp_05v5_W0p68L0p68 | ll      | missed  | ib_err_pct   | 9.5164    | max 5 | saturation Gummel (VCB = +0.5 V) IB at VEB = 0.865 V, 25 C            |
| pnp_05v5_W0p68L0p68 | hh      | missed  | ib_err_pct   | 10.0530   | max 5 | saturation Gummel (VCB = +0.5 V) IB at VEB = 0.865 V, 25 C            |
| pnp_05v5_W0p68L0p68 | hl      | missed  | ib_err_pct   | 10.0530   | max 5 | saturation Gummel (VCB = +0.5 V) IB at VEB = 0.865 V, 25 C            |
| pnp_05v5_W0p68L0p68 | lh      | missed  | ib_err_pct   | 9.5164    | max 5 | saturation Gummel (VCB = +0.5 V) IB at VEB = 0.865 V, 25 C            |
| pnp_05v5_W3p40L3p40 | tt      | written | ib_err_pct   | 0.5512 %  | 5 %   | saturation Gummel (VCB = +0.5 V) IB at VEB = 1.105 V, 25 C            |
| pnp_05v5_W3p40L3p40 | sf      | written | ic_err_pct   | 1.1265 %  | 5 %   | saturation Gummel (VCB = +0.5 V) IC at VEB = 1.045 V, 25 C            |
| pnp_05v5_W3p40L3p40 | ff      | written | vbe_err_mv   | 0.0715 mV | 1 mV  | VEB at IE = 10 uA, VB = VC = 0, -40 C (kit 0.85075 V, card 0.85082 V) |
| pnp_05v5_W3p40L3p40 | ss      | written | ib_err_pct   | 0.8277 %  | 5 %   | saturation Gummel (VCB = +0.5 V) IB at VEB = 1.175 V, 25 C            |
| pnp_05v5_W3p40L3p40 | fs      | missed  | ib_err_pct   | 5.2060    | max 5 | saturation Gummel (VCB = +0.5 V) IB at VEB = 1.695 V, 25 C            |
| pnp_05v5_W3p40L3p40 | ll      | written | ib_err_pct   | 0.5021 %  | 5 %   | saturation Gummel (VCB = +0.5 V) IB at VEB = 1.135 V, 25 C            |
| pnp_05v5_W3p40L3p40 | hh      | written | ib_err_pct   | 0.5686 %  | 5 %   | saturation Gummel (VCB = +0.5 V) IB at VEB = 1.095 V, 25 C            |
| pnp_05v5_W3p40L3p40 | hl      | written | ib_err_pct   | 0.5686 %  | 5 %   | saturation Gummel (VCB = +0.5 V) IB at VEB = 1.095 V, 25 C            |
| pnp_05v5_W3p40L3p40 | lh      | written | ib_err_pct   | 0.5021 %  | 5 %   | saturation Gummel (VCB = +0.5 V) IB at VEB = 1.135 V, 25 C            |

The large device's cards are written in every section but fs, and each holds VEB at IE = 10 uA
within 0.079 mV at every temperature. At fs the fixed point of step 6's finalization and step 9
settles at RC = 99.46 Ohm after 11 trial RC, and the card holds every figure but the saturation IB
at the top of its sweep, 5.21% at VEB = 1.695 V.

No card of the small device is written. In all nine sections step 10's IRB form leaves IRB on its
1 nA bound, so the card carries the nested form, a constant rbb of 328 to 337 Ohm (RB = RBM). The
card then misses use case 1 at 25 C, worst on the saturation IB at 8.0 to 10.6%, and VEB at
IE = 10 uA by 1.30 to 1.47 mV at 25 C and by up to 1.84 mV at 150 C.

The worst C(V) errors of every card played back, written or missed, are listed in the table below,
as `scripts/table.sh` printed it. The bound is 5% on each figure.

| device              | section | card    | worst CBE | CBE at               | worst CBC | CBC at               |
|---------------------|---------|---------|-----------|----------------------|-----------|----------------------|
| pnp_05v5_W0p68L0p68 | tt      | missed  | 0.0019 %  | CBE at VEB = 0.375 V | 0.0352 %  | CBC at VCB = 0.375 V |
| pnp_05v5_W0p68L0p68 | sf      | missed  | 0.0019 %  | CBE at VEB = 0.375 V | 0.0352 %  | CBC at VCB = 0.375 V |
| pnp_05v5_W0p68L0p68 | ff      | missed  | 0.0019 %  | CBE at VEB = 0.375 V | 0.0352 %  | CBC at VCB = 0.375 V |
| pnp_05v5_W0p68L0p68 | ss      | missed  | 0.0019 %  | CBE at VEB = 0.375 V | 0.0351 %  | CBC at VCB = 0.375 V |
| pnp_05v5_W0p68L0p68 | fs      | missed  | 0.0019 %  | CBE at VEB = 0.375 V | 0.0350 %  | CBC at VCB = 0.375 V |
| pnp_05v5_W0p68L0p68 | ll      | missed  | 0.0023 %  | CBE at VEB = 0.375 V | 0.0414 %  | CBC at VCB = 0.375 V |
| pnp_05v5_W0p68L0p68 | hh      | missed  | 0.0017 %  | CBE at VEB = 0.375 V | 0.0307 %  | CBC at VCB = 0.375 V |
| pnp_05v5_W0p68L0p68 | hl      | missed  | 0.0017 %  | CBE at VEB = 0.375 V | 0.0307 %  | CBC at VCB = 0.375 V |
| pnp_05v5_W0p68L0p68 | lh      | missed  | 0.0023 %  | CBE at VEB = 0.375 V | 0.0414 %  | CBC at VCB = 0.375 V |
| pnp_05v5_W3p40L3p40 | tt      | written | 0.0009 %  | CBE at VEB = 0.375 V | 0.0729 %  | CBC at VCB = 0.375 V |
| pnp_05v5_W3p40L3p40 | sf      | written | 0.0008 %  | CBE at VEB = 0.375 V | 0.0907 %  | CBC at VCB = 0.375 V |
| pnp_05v5_W3p40L3p40 | ff      | written | 0.0010 %  | CBE at VEB = 0.375 V | 0.0846 %  | CBC at VCB = 0.375 V |
| pnp_05v5_W3p40L3p40 | ss      | written | 0.0009 %  | CBE at VEB = 0.375 V | 0.0643 %  | CBC at VCB = 0.375 V |
| pnp_05v5_W3p40L3p40 | fs      | missed  | 0.0010 %  | CBE at VEB = 0.375 V | 0.0605 %  | CBC at VCB = 0.375 V |
| pnp_05v5_W3p40L3p40 | ll      | written | 0.0011 %  | CBE at VEB = 0.375 V | 0.0865 %  | CBC at VCB = 0.375 V |
| pnp_05v5_W3p40L3p40 | hh      | written | 0.0008 %  | CBE at VEB = 0.375 V | 0.0630 %  | CBC at VCB = 0.375 V |
| pnp_05v5_W3p40L3p40 | hl      | written | 0.0008 %  | CBE at VEB = 0.375 V | 0.0630 %  | CBC at VCB = 0.375 V |
| pnp_05v5_W3p40L3p40 | lh      | written | 0.0011 %  | CBE at VEB = 0.375 V | 0.0865 %  | CBC at VCB = 0.375 V |

Every C(V) error lies below 0.1%, at the forward end of its sweep. The small device's CBC error at
tt fell from 0.1965% in run 936ec7f4 to 0.0352%, because the card no longer carries an RB of
35.6 kOhm in series with the collector junction. The rest is the kit's transit time (a diffusion
capacitance), which the card does not carry. The sections that differ in cap only (ll and lh, hh
and hl) give the same figures, so the kit's cap corner does not reach this device's model.

The kit loads, the whole fit and the floor of one pair are given in the table below, the fit held
to `--jobs 2` on the 8 cores and the floor run on one thread. The architecture's budgets are 60 s
for the whole fit cold on 2 cores, 5 s hot and 120 s for the floor of one pair on one core, and all
three are met.

| Measurement                                                                                      | Value                                     |
|--------------------------------------------------------------------------------------------------|-------------------------------------------|
| kit load, one ngspice session, the tt section as plain `.include` lines (as gauge-sgp writes it) | 0.387 s (load 5.16)                       |
| kit load, one ngspice session, `.lib sky130.lib.spice tt`                                        | 9.926 s (load 5.16), 25.6 times the above |
| `gauge-sgp fit`, 2 devices x 9 sections, cold cache                                              | 28.179 s (load 5.77), within 60 s         |
| `gauge-sgp fit`, 2 devices x 9 sections, hot cache                                               | 2.645 s (load 5.77), within 5 s           |
| `gauge-sgp floor`, small device at tt, cold cache, whole command                                 | 25.411 s (load 4.88), within 120 s        |
| `gauge-sgp floor`, small device at tt, the search alone                                          | 22.8 s, 4944 card evaluations             |

Each (device, section) was also fitted alone on one core (`--jobs 1`), with the results in the
table below. Each pair runs two ngspice sessions, the kit's, with the forward Gummel and the VBE(T)
bench at nine temperatures, and the card's. The session times are those of the cold run. The
arithmetic is the fit's own extraction of steps 2 to 14, timed on the hot run. The loop columns
give the card evaluations and the time of one call of step 6 at 25 C, of steps 8 to 10 with all
of step 6's finalizations, and of step 6 at the nine temperatures of step 14, each from the cold
run.

| Device              | Section | Cold fit | Kit session | Card session | Hot fit | Arithmetic | Load | Step 6 at 25 C | Trial RC | Finalizations | Steps 8 to 10    | Step 14, nine calls |
|---------------------|---------|----------|-------------|--------------|---------|------------|------|----------------|----------|---------------|------------------|---------------------|
| pnp_05v5_W0p68L0p68 | tt      | 2.990 s  | 2.35 s      | 0.44 s       | 0.271 s | 0.123 s    | 4.99 | 8648, 7.3 ms   | 3        | 5             | 44660, 126.7 ms  | 5241, 6.2 ms        |
| pnp_05v5_W0p68L0p68 | sf      | 3.173 s  | 2.50 s      | 0.46 s       | 0.288 s | 0.147 s    | 4.83 | 9222, 7.6 ms   | 3        | 5             | 47565, 143.9 ms  | 5483, 6.3 ms        |
| pnp_05v5_W0p68L0p68 | ff      | 3.246 s  | 2.80 s      | 0.30 s       | 0.274 s | 0.148 s    | 4.83 | 8651, 6.1 ms   | 3        | 5             | 44663, 90.7 ms   | 5291, 3.7 ms        |
| pnp_05v5_W0p68L0p68 | ss      | 2.487 s  | 1.90 s      | 0.41 s       | 0.270 s | 0.116 s    | 4.68 | 8840, 6.6 ms   | 3        | 5             | 44290, 100.1 ms  | 5222, 5.0 ms        |
| pnp_05v5_W0p68L0p68 | fs      | 3.174 s  | 2.71 s      | 0.30 s       | 0.287 s | 0.137 s    | 4.55 | 8554, 6.5 ms   | 3        | 5             | 44620, 100.2 ms  | 5200, 4.9 ms        |
| pnp_05v5_W0p68L0p68 | ll      | 3.165 s  | 2.47 s      | 0.49 s       | 0.280 s | 0.139 s    | 4.55 | 8887, 7.1 ms   | 3        | 5             | 44271, 149.1 ms  | 5289, 6.7 ms        |
| pnp_05v5_W0p68L0p68 | hh      | 2.754 s  | 2.23 s      | 0.35 s       | 0.244 s | 0.120 s    | 4.42 | 8703, 7.6 ms   | 3        | 5             | 45192, 116.5 ms  | 5213, 5.5 ms        |
| pnp_05v5_W0p68L0p68 | hl      | 3.094 s  | 2.54 s      | 0.38 s       | 0.254 s | 0.119 s    | 4.23 | 8703, 7.0 ms   | 3        | 5             | 45192, 115.8 ms  | 5213, 5.4 ms        |
| pnp_05v5_W0p68L0p68 | lh      | 2.592 s  | 1.93 s      | 0.44 s       | 0.228 s | 0.114 s    | 4.23 | 8887, 8.8 ms   | 3        | 5             | 44271, 153.4 ms  | 5289, 6.0 ms        |
| pnp_05v5_W3p40L3p40 | tt      | 3.001 s  | 2.40 s      | 0.42 s       | 0.296 s | 0.167 s    | 4.05 | 8481, 6.4 ms   | 4        | 9             | 80439, 113.1 ms  | 5650, 7.4 ms        |
| pnp_05v5_W3p40L3p40 | sf      | 2.492 s  | 1.96 s      | 0.41 s       | 0.232 s | 0.088 s    | 4.05 | 9042, 6.0 ms   | 3        | 5             | 44463, 53.6 ms   | 6213, 6.3 ms        |
| pnp_05v5_W3p40L3p40 | ff      | 2.592 s  | 2.01 s      | 0.39 s       | 0.288 s | 0.145 s    | 3.81 | 8434, 6.2 ms   | 4        | 9             | 78910, 127.9 ms  | 5828, 8.5 ms        |
| pnp_05v5_W3p40L3p40 | ss      | 2.709 s  | 1.74 s      | 0.46 s       | 0.584 s | 0.438 s    | 3.74 | 8024, 6.4 ms   | 10       | 29            | 238417, 436.8 ms | 5364, 9.2 ms        |
| pnp_05v5_W3p40L3p40 | fs      | 3.207 s  | 2.25 s      | 0.40 s       | 0.624 s | 0.489 s    | 3.74 | 9937, 8.3 ms   | 11       | 33            | 242379, 487.4 ms | 5311, 9.1 ms        |
| pnp_05v5_W3p40L3p40 | ll      | 3.009 s  | 2.41 s      | 0.39 s       | 0.304 s | 0.160 s    | 3.52 | 9057, 6.8 ms   | 4        | 9             | 78295, 130.4 ms  | 6072, 9.2 ms        |
| pnp_05v5_W3p40L3p40 | hh      | 3.201 s  | 2.55 s      | 0.45 s       | 0.304 s | 0.155 s    | 3.32 | 8775, 6.9 ms   | 4        | 9             | 75651, 131.0 ms  | 5412, 8.5 ms        |
| pnp_05v5_W3p40L3p40 | hl      | 3.317 s  | 2.61 s      | 0.47 s       | 0.294 s | 0.153 s    | 3.86 | 8775, 9.2 ms   | 4        | 9             | 75651, 137.4 ms  | 5412, 8.9 ms        |
| pnp_05v5_W3p40L3p40 | lh      | 3.070 s  | 2.38 s      | 0.48 s       | 0.299 s | 0.164 s    | 3.86 | 9057, 7.0 ms   | 4        | 9             | 78295, 134.6 ms  | 6072, 9.5 ms        |

The architecture's budgets for a pair are 2 s cold on one core, 1.0 s for the fit's own arithmetic
and 20 ms for one call of step 6. The load average of the pair runs lay between 3.32 and 4.99 on
the 8 cores. Every pair took 2.487 to 3.317 s cold, over its 2 s budget, and the kit's session
alone took 1.74 to 2.80 s of it, against 0.30 to 0.49 s for the card's. That budget stands on
`signoff/pending`. The arithmetic took 0.088 to 0.489 s a pair, within its budget, and the most was
spent on the large device at ss and fs, with 10 and 11 trial RC. A call of step 6 at 25 C took 8024
to 9937 card evaluations and 6.0 to 9.2 ms, within its budget, and a call at one temperature of
step 14, with NKF held, 0.4 to 1.1 ms.

The floor timed by the bench is that of the small device at tt, built before the floor ran VEB at
IE = 10 uA. Its search took 4944 card evaluations and ended at a worst error of 0.2685 of the bound,
the same count and floor as the `make floor` of run 167eb09b, and the whole command took 25.411 s of
its 120 s budget. The floors of section 6.1 (run 658fe0e6, a later commit whose settle rule runs
longer) took 4.5 to 35.3 s of search each, four floors at once.

The DC parameters at tt are given in the two tables below.

| Device                              | IS          | VAR     | BF    | ISE         | NE    | VAF     | IKF        | NKF    | BR       |
|-------------------------------------|-------------|---------|-------|-------------|-------|---------|------------|--------|----------|
| `sky130_fd_pr__pnp_05v5_W0p68L0p68` | 5.248e-19 A | 1.344 V | 32.55 | 2.394e-17 A | 1.507 | 236.4 V | 1.059e-4 A | 0.4783 | 9.811e-4 |
| `sky130_fd_pr__pnp_05v5_W3p40L3p40` | 3.204e-18 A | 3.761 V | 18.71 | 4.729e-16 A | 1.636 | 114.3 V | 4.199e-4 A | 0.4266 | 3.470e-3 |

| Device                              | RE        | RC        | RB        | RBM       | IRB                    |
|-------------------------------------|-----------|-----------|-----------|-----------|------------------------|
| `sky130_fd_pr__pnp_05v5_W0p68L0p68` | 223.8 Ohm | 693.6 Ohm | 332.6 Ohm | 332.6 Ohm | none (the nested form) |
| `sky130_fd_pr__pnp_05v5_W3p40L3p40` | 5.664 Ohm | 99.79 Ohm | 74.90 Ohm | 24.90 Ohm | 1.638e-4 A             |

The playback of the tt cards' currents at 25 C is given in the table below, one row a curve, with
the worst point of each. The bound is 5% on each figure, and `doc/method.md` section 12 gives the
points judged. The C(V) figures of both tt cards are those of the table above.

| Curve                    | Figure         | Small device                          | Large device             |
|--------------------------|----------------|---------------------------------------|--------------------------|
| forward Gummel, IC       | `ic_err_pct`   | 7.380 % (VEB = 0.875 V), missed       | 0.242 % (VEB = 0.865 V)  |
| forward Gummel, IB       | `ib_err_pct`   | 8.761 % (VEB = 0.855 V), missed       | 0.196 % (VEB = 0.795 V)  |
| forward Gummel, beta(IC) | `beta_err_pct` | 4.544 % (IC = 7.53e-5 A)              | 0.347 % (IC = 8.01e-4 A) |
| saturation Gummel, IB    | `ib_err_pct`   | 9.593 % (VEB = 0.865 V), missed       | 0.551 % (VEB = 1.105 V)  |
| saturation Gummel, IC    | `ic_err_pct`   | 6.954 % (VEB = 0.875 V), missed       | 0.240 % (VEB = 0.865 V)  |
| saturation Gummel, IE    | `ic_err_pct`   | 7.337 % (VEB = 0.875 V), missed       | 0.220 % (VEB = 0.855 V)  |
| Early, VEB = 0.65 V      | `ic_err_pct`   | 0.095 % (VCB = -4 V)                  | 0.148 % (VCB = 0)        |
| Early, VEB = 0.75 V      | `ic_err_pct`   | 0.692 % (VCB = 0)                     | 0.198 % (VCB = 0)        |
| Early, VEB = 0.85 V      | `ic_err_pct`   | 7.792 % (VCB = -4 V), missed          | 0.276 % (VCB = -4 V)     |
| output, IB = 30 nA       | `ic_err_pct`   | 2.621 % IC (VEC = 0.45 V), 0.786 % IE | 0.150 % (VEC = 0.45 V)   |
| output, IB = 300 nA      | `ic_err_pct`   | 4.030 % IC (VEC = 0.45 V), 0.488 % IE | 0.308 % (VEC = 0.40 V)   |
| output, IB = 3 uA        | `ic_err_pct`   | 2.043 % IC (VEC = 5.00 V), 0.082 % IE | 0.255 % (VEC = 0.40 V)   |

On the small device the IE figures of the output curves are taken at VEC = 0.2 V, where
abs(IC) < abs(IB). The large device's worst tt figure is 0.55%, on the saturation IB at
VEB = 1.105 V. The small device misses six figures of twelve, each worst at VEB = 0.85 to
0.875 V, where the forward and saturation currents enter moderate injection. Its kit model carries
an ideality above 1. A card with NF = 1 carries part of it through VAR = 1.344 V, and in run
936ec7f4 step 10's IRB form carried the base current's share through an rbb that fell with IB,
with IRB on its 1 nA bound. A parameter on its search bound is not decided by the data, so step 10
now fits the nested form, whose constant rbb of 332.6 Ohm can't carry that share, and the currents
miss by up to 9.6%. The flow's steps with NF = 1 therefore give no small card that holds every
figure. The model form is not what limits them at 25 C, because the floor card of the small device
at tt holds every figure of use case 1 with a worst of 1.85% (section 6.1). Finalizing steps 3 to 5
(architecture section 5) is the next method step, and it is not built. Sections 5, 7, 9, 13 and 14
of `doc/method.md` give the reasons.

The temperature parameters of the tt cards, flow steps 12 to 14 with TLEV = 0 and TNOM = 25 C, are
given in the table below. The small device's parameters are those of its card, which is not
written.

| Device                              | EG         | XTI    | XTB    | TIKF1        | TIKF2        |
|-------------------------------------|------------|--------|--------|--------------|--------------|
| `sky130_fd_pr__pnp_05v5_W0p68L0p68` | 1.13092 eV | 4.2217 | 1.5709 | -6.934e-3 /K | 1.674e-5 /K2 |
| `sky130_fd_pr__pnp_05v5_W3p40L3p40` | 1.12013 eV | 5.1533 | 1.6668 | -2.436e-3 /K | 2.199e-7 /K2 |

VEB at IE = 10 uA (VB = VC = 0) of the tt cards against the kit's, in ngspice, is given in the
table below. The bound is 1 mV at each temperature. Points above 125 C extrapolate the kit's
models.

| Temperature | Small device, kit VEB | Small device, error | Large device, kit VEB | Large device, error |
|-------------|-----------------------|---------------------|-----------------------|---------------------|
| -40 C       | 0.90734 V             | 0.6132 mV           | 0.85119 V             | 0.0702 mV           |
| -20 C       | 0.88009 V             | 1.0346 mV (missed)  | 0.81895 V             | 0.0586 mV           |
| 0 C         | 0.85198 V             | 1.2850 mV (missed)  | 0.78595 V             | 0.0518 mV           |
| 25 C        | 0.81578 V             | 1.3898 mV (missed)  | 0.74372 V             | 0.0492 mV           |
| 50 C        | 0.77856 V             | 1.3175 mV (missed)  | 0.70048 V             | 0.0514 mV           |
| 75 C        | 0.74053 V             | 1.1480 mV (missed)  | 0.65632 V             | 0.0559 mV           |
| 100 C       | 0.70191 V             | 0.9991 mV           | 0.61129 V             | 0.0596 mV           |
| 125 C       | 0.66295 V             | 1.0591 mV (missed)  | 0.56548 V             | 0.0589 mV           |
| 150 C       | 0.62397 V             | 1.6494 mV (missed)  | 0.51892 V             | 0.0494 mV           |

On the small device the card's VEB lies below the kit's at every temperature, by 1.39 mV at 25 C
against 0.63 mV in run 936ec7f4, whose card carried the IRB form. The kit's small device carries an
ideality of 1.028 with its own temperature coefficients, which a card with NF = 1 and TLEV = 0 can't
follow, and step 14's knee at each temperature fits its beta(IC) within 4.5 to 8.1% only. Step 12
was fitted at three fixed IC of the flow's range, each reported with the VEB error at IE = 10 uA
that the card would have with it, in the table below. The card carries the fit at 1 uA, fixed before
any run, and the table chose nothing. On the small device no fixed IC holds the bound, because EG
and XTI do not move the card at TNOM = 25 C, where its error is already 1.39 mV.

| Fixed IC | EG, small  | XTI, small | Worst VEB error, small | EG, large  | XTI, large | Worst VEB error, large |
|----------|------------|------------|------------------------|------------|------------|------------------------|
| 10 nA    | 1.14716 eV | 3.6280     | 1.3898 mV at 25 C      | 1.12046 eV | 5.1450     | 0.1019 mV at -40 C     |
| 100 nA   | 1.13719 eV | 4.0198     | 1.7045 mV at 150 C     | 1.12022 eV | 5.1525     | 0.0874 mV at -40 C     |
| 1 uA     | 1.13092 eV | 4.2217     | 1.6494 mV at 150 C     | 1.12013 eV | 5.1533     | 0.0702 mV at -40 C     |

### 6.1 Floor of each missed card

The floor of every card that missed in run 167eb09b, and of both tt cards, is listed in the table
below. It is the `make floor` of run 658fe0e6 (gauge-sgp commit d7cdd7d, a clean tree), which read
the flow's cards of run 167eb09b, one row a pair of `build/floor/summary.txt`. Both worst figures
are the DC figures of use case 1 in the ngspice playback at 25 C on the unseen points (section 5 of
each floor report), each against its bound of 5%; the C(V) figures are the flow card's own on both
cards and take no part. VEB at IE = 10 uA at 25 C, which takes no part in the verdict either, is
given for both cards against its bound of 1 mV. The last column but one gives the search's card
evaluations and how its last stage ended.

| Device              | Section | Flow card's worst DC figure                                  | Floor card's worst DC figure                             | VEB at 10 uA, 25 C: flow, floor | Verdict    | Card evaluations, last stage | Search time |
|---------------------|---------|--------------------------------------------------------------|----------------------------------------------------------|---------------------------------|------------|------------------------------|-------------|
| pnp_05v5_W0p68L0p68 | tt      | `ib_err_pct` 9.593 %, saturation Gummel IB at VEB = 0.865 V  | `ib_err_pct` 1.848 %, forward Gummel IB at VEB = 0.505 V | 1.390 mV, 0.094 mV              | flow short | 7212, converged              | 35.3 s      |
| pnp_05v5_W0p68L0p68 | sf      | `ib_err_pct` 8.017 %, saturation Gummel IB at VEB = 0.855 V  | `ib_err_pct` 1.586 %, forward Gummel IB at VEB = 0.505 V | 1.296 mV, 0.045 mV              | flow short | 4769, converged              | 17.6 s      |
| pnp_05v5_W0p68L0p68 | ff      | `ib_err_pct` 9.209 %, saturation Gummel IB at VEB = 0.865 V  | `ib_err_pct` 1.879 %, forward Gummel IB at VEB = 0.505 V | 1.375 mV, 0.051 mV              | flow short | 3279, converged              | 14.7 s      |
| pnp_05v5_W0p68L0p68 | ss      | `ib_err_pct` 10.005 %, saturation Gummel IB at VEB = 0.875 V | `ib_err_pct` 1.888 %, forward Gummel IB at VEB = 0.505 V | 1.400 mV, 0.101 mV              | flow short | 6608, converged              | 30.1 s      |
| pnp_05v5_W0p68L0p68 | fs      | `ib_err_pct` 10.636 %, saturation Gummel IB at VEB = 0.875 V | `ib_err_pct` 1.927 %, forward Gummel IB at VEB = 0.505 V | 1.400 mV, 0.002 mV              | flow short | 5465, settled                | 22.3 s      |
| pnp_05v5_W0p68L0p68 | ll      | `ib_err_pct` 9.516 %, saturation Gummel IB at VEB = 0.865 V  | `ib_err_pct` 1.415 %, forward Gummel IB at VEB = 0.695 V | 1.375 mV, 0.037 mV              | flow short | 5107, converged              | 23.9 s      |
| pnp_05v5_W0p68L0p68 | hh      | `ib_err_pct` 10.053 %, saturation Gummel IB at VEB = 0.865 V | `ib_err_pct` 1.401 %, forward Gummel IB at VEB = 0.705 V | 1.470 mV, 0.094 mV              | flow short | 5717, settled                | 28.7 s      |
| pnp_05v5_W0p68L0p68 | hl      | `ib_err_pct` 10.053 %, saturation Gummel IB at VEB = 0.865 V | `ib_err_pct` 1.401 %, forward Gummel IB at VEB = 0.705 V | 1.470 mV, 0.094 mV              | flow short | 5717, settled                | 22.0 s      |
| pnp_05v5_W0p68L0p68 | lh      | `ib_err_pct` 9.516 %, saturation Gummel IB at VEB = 0.865 V  | `ib_err_pct` 1.415 %, forward Gummel IB at VEB = 0.695 V | 1.375 mV, 0.037 mV              | flow short | 5107, converged              | 20.7 s      |
| pnp_05v5_W3p40L3p40 | tt      | `ib_err_pct` 0.551 %, saturation Gummel IB at VEB = 1.105 V  | `ib_err_pct` 0.070 %, forward Gummel IB at VEB = 0.795 V | 0.049 mV, 0.004 mV              | flow holds | 1177, converged              | 4.5 s       |
| pnp_05v5_W3p40L3p40 | fs      | `ib_err_pct` 5.206 %, saturation Gummel IB at VEB = 1.695 V  | `ib_err_pct` 0.070 %, forward Gummel IB at VEB = 0.675 V | 0.050 mV, 0.006 mV              | flow short | 1029, converged              | 4.7 s       |

The verdicts follow `doc/method.md` section 14: flow holds where the flow's card holds every DC
bound, flow short where the floor card holds them and the flow's card does not, model form short
only where the floor card misses on a search that converged past its gap with no trial turned down,
and undecided otherwise. Every missed card is flow short, and the large device's tt card, which the
flow writes, is flow holds. A plain SGP card with NF = 1 therefore holds use case 1 at 25 C in every
section of both devices, and where the flow's card misses, its direct methods fall short and the
model form does not. The small device's floor cards hold with a worst of 1.40 to 1.93%, against the
flow's 8.02 to 10.64%. Their worst points lie in the forward IB at VEB = 0.505 to 0.705 V, at low
injection, and not near VEB = 0.86 V, where the flow's cards miss. The large fs floor card holds
with 0.07% against the flow's 5.21%. No search reached its count limit: each used 1029 to 7212 of
its 12000 card evaluations, in 4.5 to 35.3 s of search, four floors at once. On every floor card
sgp.rs and ngspice agreed on the fit points within 2.02e-7, against the bound of 1e-3.

VEB at IE = 10 uA is not in the floor's data, yet every small floor card holds it at 25 C, with
0.002 to 0.101 mV against the flow cards' 1.30 to 1.47 mV. The floor runs no other temperature,
and its card carries the flow card's C(V) and temperature parameters unchanged, though those were
fitted with the flow's IS and IKF. The floor's review ran the small tt floor card of an earlier
commit over temperature and found 1.39 to 1.68 mV at 100 to 150 C, so flow short does not say that
a small card could be written. Steps 12 to 14 on the floor card's DC values are not built, and
they stand on `signoff/pending`.

The search is local and starts from the flow's card. Flow short is a card found, so the least
worst error that an NF = 1 card can reach there is at most the floor card's, while a floor card
that missed would not prove that no card holds. The floor also follows the search's path. The same
flow cards gave the small device floors of 1.41 to 2.05% in run 167eb09b, whose kit session did not
yet run the VBE bench, and of 1.40 to 1.93% in run 2de9dc2d, before the settle rule was measured
from the value at the last fall; the small ff gave 2.05, 1.88 and 1.88% in the three runs.

The small device's tt floor card is set against the flow's card, parameter by parameter, in
section 3 of its report. ISE moved most, to 0.50 times the flow's, with NE from 1.507 to 1.429.
VAF rose to 1.23 times and RE to 1.13 times, while IKF fell to 0.70 times and RC to 0.71 times. IS,
VAR, BF, NKF and BR moved by 7% at most. The floor card carries the IRB form with RB = 399.1 Ohm,
RBM = 254.9 Ohm and IRB = 0.520 uA, each inside its search range. Step 10's IRB form had left IRB
on its 1 nA bound on this device, so the flow's card carries the nested form with
RB = RBM = 332.6 Ohm. The floor card also fits IKF together with the resistances, which no step of
the flow does, so it is never written as a card. In every section where the flow's card misses, the
floor now meets the architecture's condition for finalizing steps 3 to 5 (architecture section 5).
That finalization is the next method step, and it is not built; it stands on `signoff/pending`.

## 7. Related documents

The flow as built is described step by step in `doc/method.md`, steps 12 to 14 in its section 11
and the floor in its section 14. The design review's table is `doc/design_review.rst`, with the
columns id, failing case, severity, fix or reason for none, and test or run.
