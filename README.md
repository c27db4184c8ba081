# Braze

Braze is a self-calibrating 0.6 V bandgap reference macro in IHP SG13G2 for the always-on domain
of an accelerator SoC. It runs from the shared 3.3 V analog rail (vdda, 3.0 to 3.6 V) behind its
own pre-regulator, and a small block of 1.2 V logic (vddd) nulls the amplifier's offset with a
6-bit trim each time en rises. The analog part is built from sg13_hv MOS, npn13G2, rppd and
cap_cmim only. braze_core and braze_amp are drawn (Magic Tcl scripts in `layout/`), and every
bench of the specification runs on their extracted netlists. The other blocks are schematics with
estimated wire loads.

```
 vdda ─┬─ braze_prereg ── vreg (2.4 V isolated rail) ─┬─ braze_core ── vref
       │   pass PMOS + gm loop, 1.26 pF on vreg          ├─ braze_amp ─┐ (drives vg)
       │        ^ kick                                ├─ braze_trim ┘ (first-stage load)
       └─ braze_startup (kick core and prereg, ok, por)└─ braze_calsw (hold, short, Chold)
 vddd ── braze_cal (SystemVerilog) ── braze_lsup ──> calsw, trim, amp, prereg
             ^──── braze_lsdn x3 <── cmp (braze_cmp on ldb), ok, por
```

## Results

The figures below are from the CI run of a fresh clone of 78ddba5 (`signoff run
signoff/braze.toml`). In every bench braze_core and braze_amp are extracted from their layouts
(capacitance only), and the other blocks are schematics with estimated wire loads. Rows that are
not met, and every part of the specification that is not built, are listed in `signoff/pending`.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| vref_typ, VREF after calibration | 0.594 to 0.606 V | 0.5990 V | | | top, core and amplifier extracted |
| vref_corners | 0.582 to 0.618 V | 0.5990 V | 0.6014 V | 0.5966 V | top, extracted |
| offset_trimmed, 10 samples | at most 1 mV | | 0.006 to 0.098 mV | 0.020 to 0.099 mV | top, extracted, mismatch |
| raw offset before trim, same samples | reported | | -3.45 to +0.77 mV | -3.47 to +0.82 mV | top, extracted, mismatch |
| tc_box, code held from 27 C | at most 80 ppm/C | 11.0 ppm/C | 27.6 ppm/C | 6.2 ppm/C | tc, extracted |
| psrr_10k, DC to 10 kHz | at least 60 dB | at least 72.7 dB | at least 72.7 dB | at least 72.8 dB | psrr, supply step, extracted |
| pm_amp | at least 50 deg | 74.7 deg | 75.0 deg | 75.6 deg | loop_amp, extracted |
| pm_prereg | at least 50 deg | 67.5 deg | 66.6 deg | 74.9 deg | loop_prereg, extracted |
| startup, 1 us ramp | at most 40 us | 30.8 us | 31.2 us | 29.9 us | startup, extracted |
| startup, 100 us ramp | at most 40 us | 18.8 us | 18.2 us | -7.9 us | startup, extracted |
| idd, clock stopped | at most 60 uA | 32.5 uA | | | idd, extracted |
| psrr_1m (stretch) | at least 40 dB | 46.4 dB | 46.6 dB | 45.5 dB | psrr, supply step, extracted |
| tc_typ (stretch) | at most 30 ppm/C | 11.0 ppm/C | | | tc, extracted |
| psrr_vref_op (own row), VREF before the supply step, code +5 held | 0.55 to 0.65 V | 0.5928 V | 0.5955 V | 0.5903 V | psrr, extracted |

The raw offset is read before the trim acts, in the same mismatch samples. VREF itself spans
0.577 to 0.610 V over those samples, mostly from the npn13G2 area spread that the trim does not
reach (a second draw, `make top-second-seed` on schematics, reaches 0.660 V at fast). A negative
start-up time means that VREF had settled, with ready high, before vdda crossed 3.0 V. The
supply rejection is read from a 0.3 V step on vdda after power-up with the trim code held at +5,
by the spectra of the step responses. Below 10 kHz vref moves by less than ten solver tolerances
(70 uV), so psrr_10k is the floor that the run proves, printed as such; the 1 MHz figure is
resolved. The pre-regulator alone rejects 49.8, 50.4 and 48.4 dB at tt, slow and fast. The
amplifier loop's return ratio is read against vreg, which the mirrors and Chold take as their
reference. Both margins are read from step responses in a power-up transient, because ngspice's AC
analysis after a transient operating point takes wrong npn13G2 conductances (design notes, "AC
analysis after the transient operating point"). The closed-loop steps of `make loop-steps` on
613b278 overshoot by 2.1 to 2.9% in both loops at every corner.

Both drawn blocks pass drc (the kit's KLayout deck) and lvs in `signoff/braze_core.toml` and
`signoff/braze_amp.toml` (SIGNOFF PASS in the same CI run), each with a planted layout fault that
lvs catches:

| Block | Area | Budget | Own row |
|---|---|---|---|
| braze_core | 9,711 um2 | 12,000 um2 | core_vref, the extracted core on an ideal vreg: 0.5989, 0.6014 and 0.5966 V at tt, slow and fast |
| braze_amp | 3,368 um2 | 4,000 um2 | amp_offset: -0.005, -0.004 and -0.009 mV at tt, slow and fast |

The CI run of a fresh clone of fa65ccb, which gave exactly the figures of the run of 78ddba5 above,
took 1,507 s on 8 cores with 168 minutes of CPU time (2.8 CPU-hours; `.ci/run` prints both) on an
otherwise idle machine, and the top run at tt within it took 165 s of wall time. A top run at tt
alone (`signoff sim signoff/braze.toml top --corner tt --samples 0` on d0a1a9a, other simulations
on the machine) took 178 s of CPU time, twice the 1.5-minute budget (listed in
`signoff/pending`, with the three changes tried). It took 78 s before the blocks were extracted and
the whole-macro transients moved to `reltol=1e-5` with 1 TOhm shunts, which the solver stops of
DR22 needed.

## Getting started

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with the kit's OSDI models,
xschem, Verilator, Icarus Verilog, Python 3 with pytest, and the `signoff` command. `signoff` is
the project's sign-off: it runs every bench at every corner and holds each figure to its limit.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

```
make          # netlists the schematics, builds the logic for ngspice, runs the top bench at tt
make test     # what CI runs: build, pytest, then signoff run on each configuration
```

The faults check of `signoff run` plants each fault of `tests/faults` in a copy and must see it
fail: the Miller capacitor of the amplifier layout drawn at half its area must fail pm_amp, the
core kick's gate on the run detector's wrong sense must fail psrr_10k, and a mirror finger of
either layout drawn as a dummy must fail lvs. The psrr bench powers the macro up with a trim code
held, steps vdda by 0.3 V and reads the rejection from the spectra of the step responses. It
writes its figures at whatever state the power-up reached, and the project's own row psrr_vref_op
holds VREF before the step between 0.55 and 0.65 V, so a reference stuck in a false state fails
that row whatever rejection it reads.

`make` ends with the top bench's line, which gives VREF (`vref_v`), the trim code (`code`) and the
residual offset after calibration (`offset_mv`). To run one bench at one corner while designing:

```
signoff sim signoff/braze.toml psrr --corner slow
```

Design runs that are kept out of CI are make targets, and their last results are recorded in
`doc/design_review.rst`:

| Target | Does |
|---|---|
| `make core-tc` | DC temperature sweep of the core alone with an ideal amplifier, tt |
| `make comparator` | braze_cmp's decision on 0.15 mV of either sign after trials of 9.3 and 4.8 mV of either sign, at slow, fast and fast at 3.0 V |
| `make close` | the end of calibration from a calibrated state, VREF excursion, core current and settling, 10 samples at each corner |
| `make loop-steps` | closed-loop steps of the amplifier and pre-regulator loops at each corner |
| `make trim-step` | the trim LSB and its drift over 0 to 110 C at each corner |
| `make vreg-peak` | the largest vreg during the kick at fast and at ff with wcs passives, both ramps |
| `make crossings` | the shortest bench of the core, start-up, shifters, trim and comparator at slow, fast at 3.0 V, ss with bcs passives and ff with wcs passives |
| `make sequences` | vddd held off through the vdda ramp, vddd 20 us late, a 10 us vddd dropout and a 10 us en low, at tt, slow and fast with 3 samples |
| `make device-voltages` | largest terminal voltages of every hv MOS and npn13G2 in a power-up at fast, 1 us and 100 us ramps |
| `make top-second-seed` | the top bench at slow and fast with a second draw of 10 samples, at steps of at most 2 ns |
| `make tc-skew` | tc with 5 mV of either sign in series with the amplifier's input, so the held code is large, at tt, slow and fast |
| `make logic-bench` | self-checking Icarus bench of the calibration logic |

Each goes through `signoff sim` on `design/braze_design.toml`, which repeats the specification's
corners and adds the crossings. `make layout` builds both drawn blocks into `build/layout`, and
`make rules` measures LU.b and the spaces beside wide metal on them (`layout/rules.py`).

`doc/plots.py` (which needs matplotlib) draws the datasheet's curves from the tables of a finished
`signoff run --out DIR`, and `doc/layout_plots.py` (run with `$PYTHON_EXE`, which has KLayout's
module) draws both layouts from `build/layout`.

## Blocks and ports

Leaf cells are xschem schematics in `xschem/`, netlisted by `make` with the kit's xschemrc. Their
first placement was typed out by small scripts that are not kept; the schematics are now edited as
sources.
The upper levels `braze_analog` and `braze` are SPICE in `spice/`, and the calibration logic is
`rtl/braze_cal.sv`, run in ngspice through d_cosim and Verilator.

| Cell | Ports | Contents |
|---|---|---|
| braze_prereg | vdda vreg vss ibn kick en_h sense ibias | Pass PMOS mirror from vdda to vreg, driven by an error pair on the collectors of a Brokaw pair of its own (1:8 npn13G2) that sits on a 2.19:1 divider of sense (tied to vreg), so vreg is about 2.45 V and does not depend on the core current. ibn ends in a diode (ibias) that the start-up block mirrors. 1.26 pF on vreg. |
| braze_core | vreg vss vg x y vref ibn iptat | Cascoded PMOS mirrors (each two fingers), Q1 as eight npn13G2 units and Q2 as one, R1, R2 and R3 as rppd strips, 5 pF on vref. Matched legs give ibn and iptat. Drawn in `layout/braze_core.tcl`. |
| braze_amp | vreg vss inp inn out iptat lda ldb cal calb rst rstb | Two-stage amplifier, PMOS input pair with its tail from iptat, self-biased cascode load, Rz and Cc (28 um square). cal parts the second stage from the first, so Cc holds out (Miller hold), and rst resets the first-stage output. Drawn in `layout/braze_amp.tcl`. |
| braze_trim | vreg vss vg lda ldb s sb h hb m0 m1 m2 m3 m4 vref | Sign-magnitude current DAC on the amplifier load. The unit current is vref across an rppd strip through a follower biased from the mirror gate vg, less a third of a PTAT copy. h adds the half-LSB step. |
| braze_calsw | vreg vss out vg x y inp inn hold holdb short shortb | Hold switch from out to vg, Chold from vg to vreg, input switches. |
| braze_startup | vdda vreg vss vg ibn vref y kick ok_h por_h en_h vhv ibias | Run detector (NMOS with its gate on y), kicks of the pre-regulator and of the amplifier output, ok and por, the vhv level for en_h. |
| braze_lsup | vddd vhi vss in lo hi out outb | Cross-coupled up shifter. lo or hi forces the output low or high while vddd is absent. |
| braze_cmp | vreg vss iptat in out cal calb rst rstb | Auto-zeroed comparator on the first-stage output ldb: a cap_cmim into three starved inverting stages, reset by rst, powered only while cal is high. |
| braze_lsdn | vddd vss in en out | Gated down shifter. |
| braze_porv | vddd vreg vss por_in por absent_h | vddd power-on: a vddd-absent signal in the vreg domain (an NMOS with its gate on vddd against a weak pull-up) that forces the up shifters to normal mode, and a delayed vddd-good that joins por. |
| braze_cal | clk en por ok cmp hold short cal rst s h m[4:0] ready code[5:0] | Calibration sequencer and SAR register. |

The ports of the plan changed in these places. braze_prereg has a separate `sense` input so that
its loop can be broken there, and it passes the diode that ends ibn to the start-up block as
`ibias`, for the tail of the ok comparator. braze_startup drives the amplifier output (`vg` port) rather than
the mirror gate, reads `y` for its run detector and puts out `vhv`. braze_trim takes the mirror
gate `vg` to bias its follower and `vref` for its unit current. The switched cells take both polarities of each control (`calb`, `rstb`, `sb`,
`hb`, `holdb`, `shortb`) from the up shifters, and each up shifter has `lo` and `hi` inputs that
braze_porv drives while vddd is absent. braze_cmp and braze_porv are new cells.

The macro `braze` has the ports vdda, vddd, vss, en, clk, vref, ready and code0 to code5.

## Documents

- `doc/datasheet.rst`: the macro's figures and curves.
- `doc/design_review.rst`: review findings, their fixes and the runs that cover them.
- `doc/design_notes.rst`: failures met during the design, with cause and fix.
