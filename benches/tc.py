"""VREF against temperature with the trim code that the logic finds at 27 C, held at each of 13 temperatures from 0 to 110 C."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CALIBRATE_UNTIL = 45e-6
TEMPS = (0, 10, 20, 27, 30, 40, 50, 60, 70, 80, 90, 100, 110)
NODES = {"vref": "vref", "h": "h"}


def copy_macro(folder, skew_mv):
    """The macro's SPICE files, with the logic model's path made absolute, as ngspice reads no $ROOT in it."""
    for name in ("braze.sp", "braze_analog.sp", "braze_logic.sp"):
        text = (ROOT / "spice" / name).read_text().replace("$ROOT", str(ROOT))
        if name == "braze_analog.sp" and skew_mv:
            # skewed input pair: a fixed source in series with the amplifier's positive input
            amplifier = "xamp vreg vss inp inn"
            if text.count(amplifier) != 1:
                raise RuntimeError("the amplifier instance to skew is not found once in braze_analog.sp")
            text = text.replace(amplifier, f"vskew inp_skewed inp {skew_mv}m\nxamp vreg vss inp_skewed inn")
        (folder / name).write_text(text)


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1500)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*[Ss]imulation interrupted|.*failed)", done.stdout + done.stderr):
        raise RuntimeError(f"{name}: ngspice failed, see {folder / name}.log")
    return done.stdout


def calibrate(folder, header, netlist, vddd):
    """The whole macro powers up and calibrates at 27 C; returns the code bits and the end state."""
    probes = {node: f"v({'xbraze.' if path != 'vref' else ''}{path})" for node, path in NODES.items()}
    text = "\n".join([
        "* calibration at 27 C",
        f".include {header}", f".include {netlist}",
        ".include braze.sp",
        ".param t0=1u tramp=1u",
        f".include {ROOT}/benches/power_up.sp",
        ".temp 27",
        # trapezoidal rule and 1 TOhm shunts at the logic's edges, as in the top bench
        ".options method=trap reltol=1e-5 gmin=1e-11 klu rshunt=1e12",
        ".control",
        f"save v(ready) {' '.join(f'v(code{bit})' for bit in range(6))} {' '.join(probes.values())}",
        f"tran 20n {CALIBRATE_UNTIL}",
        f"meas tran ready_at when v(ready)={vddd / 2} rise=last",
        *[f"meas tran code{bit}_v find v(code{bit}) at={CALIBRATE_UNTIL * 0.99}" for bit in range(6)],
        *[f"meas tran end_{node} find {probe} at={CALIBRATE_UNTIL * 0.99}" for node, probe in probes.items()],
        ".endc", ".end", ""])
    log = simulate(folder, "calibrate", text)
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", log)}
    if "ready_at" not in values:
        raise RuntimeError("the logic never raised ready at 27 C")
    return values


def sweep(folder, header, netlist, values, vddd):
    """braze_analog alone, en high, the found code held by kit drivers, 0 to 110 C."""
    bits = {f"code{bit}": values[f"code{bit}_v"] > vddd / 2 for bit in range(6)}
    held = {"s": bits["code5"], "h": values["end_h"] > vddd / 2, **{f"m{bit}": bits[f"code{bit}"] for bit in range(5)}}
    drivers = [f"xd{pin} {pin} {'vddd' if held.get(pin) else '0'} vddd 0 sg13g2_buf_1"
               for pin in ("hold", "short", "cal", "rst", "s", "h", "m0", "m1", "m2", "m3", "m4")]
    points = []
    for temp in TEMPS:
        text = "\n".join([
            f"* held code at {temp} C",
            f".include {header}", f".include {netlist}", f".include {STDCELLS}",
            ".include braze_analog.sp",
            "vsupply vdda 0 {vdd}", "vlogic vddd 0 {vddd}", "ren vddd en 1k",
            *drivers,
            "xanalog vdda vddd 0 en hold short cal rst s h m0 m1 m2 m3 m4 vref cmp ok por braze_analog",
            "cload vref 0 1p",
            ".options method=gear reltol=1e-5 gmin=1e-11 klu",
            ".control",
            # A cold DC solve finds no point, and a DC temperature sweep's own transient op stops
            # with 'timestep too small', so each temperature is a fresh power-up from zero. The op
            # after 30 us agrees with the one after 60 us to 1 uV at slow 0 C and fast 50 C.
            "optran 0 0 0 20n 30u 0",
            f"option temp={temp}",
            "op",
            "let vref_t = v(vref)",
            'echo "tc_point $&vref_t"',
            ".endc", ".end", ""])
        log = simulate(folder, f"sweep_{temp}c", text)
        found = re.findall(r"(?m)^tc_point (\S+)$", log)
        if len(found) != 1:
            raise RuntimeError(f"sweep at {temp} C gave no VREF, see {folder}/sweep_{temp}c.log")
        points.append((temp, float(found[0])))
    (folder / "tc.txt").write_text("temp v(vref)\n" + "".join(f"{temp:g} {value:.9g}\n" for temp, value in sorted(points)))
    return bits


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--skew-mv", type=float, default=0.0, help="offset added in series with the amplifier's positive input")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vddd = float(os.environ["SIGNOFF_VDDD"])
    try:
        copy_macro(folder, args.skew_mv)
        values = calibrate(folder, header, netlist, vddd)
        sweep(folder, header, netlist, values, vddd)
    except (RuntimeError, subprocess.TimeoutExpired, KeyError) as error:
        print(f"tc: {error}", file=sys.stderr)
        return 1
    print(f"vref_cal_v = {values['end_vref']:.6f}")
    magnitude = sum(1 << bit for bit in range(5) if values[f"code{bit}_v"] > vddd / 2)
    print(f"code = {-magnitude if values['code5_v'] > vddd / 2 else magnitude}")
    measured = subprocess.run([sys.executable, "-m", "braze_measure.tc", str(folder / "tc.txt")],
                              cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(measured.stdout)
    sys.stderr.write(measured.stderr)
    return measured.returncode


if __name__ == "__main__":
    sys.exit(main())
