# Braze

Braze is a self-calibrating 0.6 V bandgap reference macro in IHP SG13G2 for the always-on domain
of an accelerator SoC. It runs from the shared 3.3 V analog rail (vdda, 3.0 to 3.6 V) behind its
own pre-regulator, and a small block of 1.2 V logic (vddd) nulls the amplifier's offset with a
6-bit trim each time en rises. The analog part is built from sg13_hv MOS, npn13G2, rppd and
cap_cmim only. This is the first cut: every block is a transistor schematic, and none is drawn yet.

```
 vdda ─┬─ braze_prereg ── vreg (2.4 V isolated rail) ─┬─ braze_core ── vref
       │   pass PMOS + gm loop, 5 pF on vreg          ├─ braze_amp ─┐ (drives vg)
       │        ^ kick                                ├─ braze_trim ┘ (first-stage load)
       └─ braze_startup (kick core and prereg, ok, por)└─ braze_calsw (hold, short, Chold)
 vddd ── braze_cal (SystemVerilog) ── braze_lsup ──> calsw, trim, amp, prereg
             ^──── braze_lsdn x3 <── cmp (amp out), ok, por
```

## Results

Every figure below is from a schematic simulation (no layout is extracted yet), from the run of
`signoff run signoff/braze.toml` named in the last column. Rows that are not met, and every part
of the specification that is not built, are listed in `signoff/pending`.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| vref_typ, VREF after calibration | 0.594 to 0.606 V | 0.5991 V | | | top, schematic |
| vref_corners | 0.582 to 0.618 V | 0.5991 V | 0.6016 V | 0.5968 V | top, schematic |
| offset_trimmed, 10 samples | at most 1 mV | | 0.04 to 1.91 mV (3 of 10 missed) | 0.04 to 1.34 mV (1 of 10 missed) | top, schematic, mismatch |
| tc_box, code held from 27 C | at most 80 ppm/C | 11.5 ppm/C | 28.3 ppm/C | not measured | tc, schematic |
| psrr_10k, DC to 10 kHz | at least 60 dB | 84.8 dB | 82.8 dB | 84.7 dB | psrr, schematic |
| pm_amp | at least 50 deg | 50.3 deg | 53.5 deg | 44.6 deg (missed) | loop_amp, schematic |
| pm_prereg | at least 50 deg | 100.7 deg | 90.6 deg | 82.4 deg | loop_prereg, schematic |
| startup, 1 us ramp | at most 40 us | 32.8 us | 35.7 us | 31.4 us | startup, schematic |
| startup, 100 us ramp | at most 40 us | 10.3 us | 15.7 us | 2.4 us | startup, schematic |
| idd, clock stopped | at most 60 uA | 30.0 uA | | | idd, schematic |
| psrr_1m (stretch) | at least 40 dB | 66.2 dB | 62.8 dB | 63.0 dB | psrr, schematic |
| tc_typ (stretch) | at most 30 ppm/C | 11.5 ppm/C | | | tc, schematic |

All figures are from the CI configuration's run on the schematic. The raw amplifier offset of
the same samples, before trim, spans -3.20 to +3.10 mV. The tc bench gives no figure at fast,
because the calibration transient there stops with 'timestep too small' in the kit's resistor
model. The amplifier loop's phase margin is read as the angle between its return ratio at the
unity crossing and -1 (see `doc/design_notes.rst`). The benches of a whole `signoff run` took 35 minutes
on 8 cores in CI, and the whole of `.ci/run` took 2249 s on a fresh clone, over the 30-minute aim.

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

The planted circuit fault (`tests/faults/cc_half.patch`, a Miller capacitor drawn at half size) is
run by the faults check of `signoff run` and must fail pm_amp. It lowers pm_amp at tt from 50.3 to
29.5 deg, but the check cannot count it while pm_amp still fails at fast without it, so it is listed
in `signoff/pending`.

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
| `make comparator` | first-stage decision on alternating 0.15 mV inputs, fast 110 C |
| `make logic-bench` | self-checking Icarus bench of the calibration logic |

`doc/plots.py` (which needs matplotlib) draws the datasheet's curves from the tables of a finished
`signoff run --out DIR`.

## Blocks and ports

Leaf cells are xschem schematics in `xschem/`, netlisted by `make` with the kit's xschemrc. Their
first placement was typed out by small scripts that are not kept; the schematics are now edited as
sources.
The upper levels `braze_analog` and `braze` are SPICE in `spice/`, and the calibration logic is
`rtl/braze_cal.sv`, run in ngspice through d_cosim and Verilator.

| Cell | Ports | Contents |
|---|---|---|
| braze_prereg | vdda vreg vss ibn kick en_h sense | Pass PMOS from vdda to vreg, driven by a gm stage that compares sense (tied to vreg) with a reference set by ibn. 5 pF on vreg, 2.4 pF on the ibn reference node. |
| braze_core | vreg vss vg x y vref ibn iptat | Four cascoded PMOS mirrors, Q1 as eight npn13G2 units and Q2 as one, R1, R2 and R3 as rppd strips. Matched legs give ibn and iptat. |
| braze_amp | vreg vss inp inn out iptat lda ldb cal calb rst rstb | Two-stage amplifier, PMOS input pair with its tail from iptat, self-biased cascode load, Rz and Cc. cal opens Cc, rst resets the first-stage output. |
| braze_trim | vreg vss vg lda ldb s sb h hb m0 m1 m2 m3 m4 | Sign-magnitude current DAC on the amplifier load, unit current from a PMOS on the mirror gate vg, h adds the half-LSB step. |
| braze_calsw | vreg vss out vg x y inp inn hold holdb short shortb | Hold switch from out to vg, Chold from vg to vreg, input switches. |
| braze_startup | vdda vreg vss vg ibn vref y kick ok_h por_h en_h vhv | Run detector (NMOS with its gate on y), kicks of the pre-regulator and of the amplifier output, ok and por, the vhv level for en_h. |
| braze_lsup | vddd vhi vss in out outb | Cross-coupled up shifter. |
| braze_lsdn | vddd vss in en out | Gated down shifter. |
| braze_cal | clk en por ok cmp hold short cal rst s h m[4:0] ready code[5:0] | Calibration sequencer and SAR register. |

The ports of the plan changed in four places. braze_prereg has a separate `sense` input so that
its loop can be broken there. braze_startup drives the amplifier output (`vg` port) rather than
the mirror gate, reads `y` for its run detector and puts out `vhv`. braze_trim takes the mirror
gate `vg` for its unit current instead of vref. The switched cells take both polarities of each control (`calb`, `rstb`, `sb`,
`hb`, `holdb`, `shortb`) from the up shifters.

The macro `braze` has the ports vdda, vddd, vss, en, clk, vref, ready and code0 to code5.

## Documents

- `doc/datasheet.rst`: the macro's figures and curves.
- `doc/design_review.rst`: review findings, their fixes and the runs that cover them.
- `doc/design_notes.rst`: failures met during the design, with cause and fix.
