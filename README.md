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

The table below is written by `doc/tables.py` from the `spec/values.csv` files that `signoff run`
leaves. In every transistor bench braze_core and braze_amp are extracted from their layouts
(capacitance only), and the other blocks are schematics with estimated wire loads. In that run
`signoff/braze.toml`, `signoff/braze_core.toml` and `signoff/braze_amp.toml` each ended SIGNOFF
PASS, with every planted fault caught. The project's own open items are listed in
`signoff/pending`.

<!-- results: written by doc/tables.py from the run's values.csv -->

Figures from the CI run of a fresh clone of 44d13cb.

| Row | Condition | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|---|
| vref_typ | whole macro, tt | 0.594 to 0.606 V | 0.5990 V |  |  | transistors, core and amplifier extracted |
| vref_corners | whole macro, every corner | 0.582 to 0.618 V | 0.5990 V | 0.6014 V | 0.5966 V | transistors, core and amplifier extracted |
| offset_trimmed | 10 mismatch samples | at most 1 mV |  | 0.006 to 0.098 mV | 0.020 to 0.099 mV | transistors, core and amplifier extracted |
| offset_raw | same samples | -7.8 to 7.8 mV |  | -3.450 to 0.772 mV | -3.470 to 0.815 mV | transistors, core and amplifier extracted |
| tc_box | 0 to 110 C, code held from 27 C | at most 80 ppm/C | 11.0 ppm/C | 27.6 ppm/C | 6.2 ppm/C | transistors, core and amplifier extracted |
| tc_typ | same sweep | at most 30 ppm/C (stretch) | 11.0 ppm/C |  |  | transistors, core and amplifier extracted |
| psrr_10k | 0.3 V step on vdda, code +5 held | at least 60 dB | at least 72.7 dB | at least 72.7 dB | at least 72.8 dB | transistors, core and amplifier extracted |
| psrr_1m | same step | at least 40 dB (stretch) | 46.4 dB | 46.6 dB | 45.5 dB | transistors, core and amplifier extracted |
| psrr_vref_op | code +5 held | 0.55 to 0.65 V | 0.5928 V | 0.5955 V | 0.5903 V | transistors, core and amplifier extracted |
| pm_amp | return ratio against vreg | at least 50 deg | 74.7 deg | 75.0 deg | 75.6 deg | transistors, core and amplifier extracted |
| pm_prereg |  | at least 50 deg | 67.5 deg | 66.6 deg | 74.9 deg | transistors, core and amplifier extracted |
| startup | en high, 2 MHz clock, 1 us ramp | at most 40 us | 30.8 us | 31.2 us | 29.9 us | transistors, core and amplifier extracted |
| startup | en high, 2 MHz clock, 100 us ramp | at most 40 us | 18.8 us | 18.2 us | 18.4 us | transistors, core and amplifier extracted |
| idd | 3.3 V, 27 C | at most 60 uA | 32.5 uA |  |  | transistors, core and amplifier extracted |
| model_vref | code held | at most 1.5 mV | 0.037 mV | 0.057 mV | 0.017 mV | model against transistors |
| logic_bench |  | at most 0 | 0 |  |  | RTL in Icarus |
| logic_reset | en high from time zero | at most 0 | 0 |  |  | RTL in Icarus |
| flow_routed | sg13g2_stdcell, 2 MHz | at most 0 | 0 |  |  | OpenROAD flow |
| flow_setup_slow | slow_1p08V_125C, 5% derate | at least 0 ns | 398.39 ns |  |  | OpenROAD flow |
| flow_hold_slow | slow_1p08V_125C, 5% derate | at least 0 ns | 0.47 ns |  |  | OpenROAD flow |
| flow_setup_fast | fast_1p32V_m40C, 5% derate | at least 0 ns | 399.24 ns |  |  | OpenROAD flow |
| flow_hold_fast | fast_1p32V_m40C, 5% derate | at least 0 ns | 0.19 ns |  |  | OpenROAD flow |
| core_vref | ideal 2.4 V vreg and amplifier | 0.582 to 0.618 V | 0.5989 V | 0.6014 V | 0.5966 V | core extracted |
| amp_offset | no mismatch | -0.5 to 0.5 mV | -0.005 mV | -0.004 mV | -0.009 mV | amplifier extracted |

<!-- end of results -->

offset_raw is the amplifier's offset before the trim acts, read in the same mismatch samples as
offset_trimmed. VREF itself spans 0.577 to 0.610 V over those samples, mostly from the npn13G2
area spread that the trim does not reach. The model's 2,000-sample yield (`make model-yield` on
c02a711) gives a VREF spread of 13.8 mV before and 12.2 mV after calibration (one sigma). The
supply rejection is read from a 0.3 V step on vdda after power-up with the trim code held at +5,
by the spectra of the step responses. Below 10 kHz vref moves by less than ten solver tolerances
(70 uV), so psrr_10k is the floor that the run proves, printed as such; the 1 MHz figure is
resolved. The model bench reads 83.0, 81.5 and 82.4 dB from DC to 10 kHz and 46.5, 46.6 and
45.7 dB at 1 MHz at tt, slow and fast, and the pre-regulator alone rejects 50.9, 49.0 and 48.9 dB
at DC. Both margins are read from step responses in a power-up transient, because ngspice's AC
analysis after a transient operating point takes wrong npn13G2 conductances (design notes, "AC
analysis after the transient operating point"). The model_vref row compares the model with
braze_analog at eight temperatures from 0 to 110 C with code +5 held.

Both drawn blocks pass drc (the kit's KLayout deck) and lvs in `signoff/braze_core.toml` and
`signoff/braze_amp.toml` (SIGNOFF PASS in the same CI run), each with a planted layout fault that
lvs catches:

| Block | Area | Budget | Own row |
|---|---|---|---|
| braze_core | 9,711 um2 | 12,000 um2 | core_vref, the extracted core on an ideal vreg: 0.5989, 0.6014 and 0.5966 V at tt, slow and fast |
| braze_amp | 3,368 um2 | 4,000 um2 | amp_offset: -0.005, -0.004 and -0.009 mV at tt, slow and fast |

The CI run of a fresh clone of 44d13cb took 2,100 s on 8 cores, with 209.5 minutes of CPU time
(3.49 CPU-hours; `.ci/run` prints both) on an otherwise idle machine. That is over the 30-minute
aim and under the 45-minute ceiling, and a 2-core machine needs at least 105 minutes for it. The
top run at tt within it took 212 s of wall time (the times of its run folder). A top run at tt
alone (`signoff sim signoff/braze.toml top --corner tt --samples 0` on d0a1a9a, other simulations
on the machine) took 178 s of CPU time, twice the 1.5-minute budget (listed in
`signoff/pending`, with the three changes tried).

## Getting started

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with the kit's OSDI models,
xschem, Magic, KLayout, Verilator, Icarus Verilog, the OpenROAD flow scripts under `$FLOW_HOME` (with
Yosys and OpenROAD), Python 3 with pytest, and the `signoff` command. `signoff` is
the project's sign-off: it runs every bench at every corner and holds each figure to its limit.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

```
make          # netlists the schematics, builds the logic for ngspice, runs the top bench at tt
make test     # what CI runs: build, pytest, then signoff run on each configuration
```

The faults check of `signoff run` plants each fault of `tests/faults` in a copy and must see it
fail: the Miller capacitor of the amplifier layout drawn at half its area must fail pm_amp, the
core kick's gate on the run detector's wrong sense must fail psrr_10k, Q1 of the core drawn with
seven units must fail model_vref, the logic's rounding step on the wrong comparator sense must
fail logic_bench, and a mirror finger of either layout drawn as a dummy must fail lvs. The psrr bench powers the macro up with a trim code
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
| `make logic-bench` | the logic bench of CI alone: the self-checking Icarus testbench of the calibration logic and its reset test |
| `make flow` | the stock OpenROAD flow of the calibration logic alone, into `build/flow`; `make flow-plot` draws its routed GDS |
| `make model-psrr` | the model's supply rejection from 1 Hz to 100 MHz, tt |
| `make model-ripple` | VREF ripple from the model under a synthetic processor load spectrum on vdda, tt |
| `make model-yield` | 2,000-sample calibration yield from the model, tt |
| `make noise` | output noise of the reference from a .noise run, tt |

Each goes through `signoff sim` on `design/braze_design.toml`, which repeats the specification's
corners and adds the crossings. `make layout` builds both drawn blocks into `build/layout`, and
`make rules` measures LU.b and the spaces beside wide metal on them (`layout/rules.py`).

The model of VREF and its supply rejection is the Python package `braze_model`. The `model`
bench (`benches/model.py`) takes its parameters from block runs at each corner (the npn13G2
branch and resistors of the core, the mirror ratios, the amplifier's offset against trim code and
its gain, the pre-regulator's and the reference's small-signal transfers) and compares its VREF
with braze_analog over 0 to 110 C with a code held. The `logic` bench (`benches/logic.sh`) runs
the self-checking testbench and the reset test of `tests/logic` in Icarus, and the `flow` bench
(`flow/run.sh`) routes braze_cal through the stock OpenROAD flow and times it at slow and fast.

`doc/tables.py` writes the results table above and the datasheet's electrical table from the
`spec/values.csv` files of a finished `signoff run`.
`doc/plots.py` (which needs matplotlib) draws the datasheet's curves from the tables of a finished
`signoff run --out DIR`, and `doc/layout_plots.py` (run with `$PYTHON_EXE`, which has KLayout's
module) draws both layouts from `build/layout`.

## Blocks and ports

Leaf cells are xschem schematics in `xschem/`, netlisted by `make` with the kit's xschemrc. Their
first placement was typed out by small scripts that are not kept; the schematics are now edited as
sources.
The upper levels `braze_analog` and `braze` are SPICE in `spice/`, and the calibration logic is
`rtl/braze_cal.sv`, run in ngspice through d_cosim and Verilator.
In `spice/braze_logic.sp`, `$ROOT` stands for the project's root. ngspice does not expand it in a
d_cosim path, so a deck outside `signoff` must use a copy with the absolute path written in, or
ngspice runs on without the logic.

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
