import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from braze_measure.tc import box_tc_ppm  # noqa: E402
from braze_model import blocks, core, psrr, trim  # noqa: E402
from braze_model.curves import CurveError  # noqa: E402

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TEMPS = (0, 15, 27, 40, 55, 70, 90, 110)
CALIBRATION_TEMP = 27
HELD = (0, 5, 0)  # s, m, h as braze_code5_levels holds them
# The block runs hold vreg at the pre-regulator's design level. VREF sees vreg only through the
# mirrors' output conductance, which the cascodes keep small.
VREG = 2.45
GAIN_SHIFT = 0.01  # second servo target above the gate, for the amplifier's gain
DROP = 0.07  # x and y above vref in the R2 sweep, about as in operation
NETWORK_SWEEP = (0.44, 0.80, 0.02)
GATE_SWEEP = (VREG - 1.45, VREG - 0.65, 0.02)
TRIM_CODES = {"c0": (0, 0, 0), "held": HELD, "p31": (0, 31, 0), "n31": (1, 31, 0)}
TRIM_CODES_CAL = {**{f"m{bit}": (0, 1 << bit, 0) for bit in range(trim.BITS)}, "h": (0, 0, 1)}
ERRORS = re.compile(r"(?mi)^(error|.*simulation interrupted|.*timestep too small|.*aborted|.*(transient op|dc solution) failed)")


class RunError(RuntimeError):
    pass


def simulate(folder, name, text, timeout=900):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        raise RunError(f"{name}: ngspice failed, see {folder / name}.log")
    return log


def opening(title, header, netlist):
    return [f"* {title}", f".include {header}", f".include {netlist}"]


def controls(values, level):
    """DC levels on the trim's vreg-domain inputs for one code, normal mode elsewhere."""
    s, m, h = values
    lines = [f"alter vs dc={level * s}", f"alter vsb dc={level * (1 - s)}",
             f"alter vh dc={level * h}", f"alter vhb dc={level * (1 - h)}"]
    lines += [f"alter vm{bit} dc={level * (m >> bit & 1)}" for bit in range(trim.BITS)]
    return lines


# BLOCK RUNS

def core_network(folder, header, netlist):
    """Mirrors off: npn13G2 unit, R1 and Q1 branch, R2 and R3 against the port voltage."""
    lines = opening("braze_core with its mirrors off", header, netlist) + [
        f"vreg vreg 0 {VREG}",
        "vs s 0 0.6",
        "vdrop s sdrop 0",
        "vax s x 0", "vay s y 0", "var sdrop vref 0",
        "vibn ibn 0 1", "viptat iptat 0 1",
        "xcore vreg 0 vreg x y vref ibn iptat braze_core",
        ".options reltol=1e-5",
        ".control", "set wr_singlescale", "set wr_vecnames"]
    for temp in TEMPS:
        lines += [f"option temp={temp}",
                  "alter vdrop dc=0", "dc vs {} {} {}".format(*NETWORK_SWEEP),
                  f"wrdata network_{temp}.txt i(vay) i(vax) i(var)",
                  f"alter vdrop dc={DROP}", "dc vs {} {} {}".format(*NETWORK_SWEEP),
                  f"wrdata divided_{temp}.txt i(vay) i(vax)"]
    simulate(folder, "core_network", "\n".join(lines + [".endc", ".end", ""]))
    found = {}
    for temp in TEMPS:
        network = blocks.read_table(folder / f"network_{temp}.txt")
        divided = blocks.read_table(folder / f"divided_{temp}.txt")
        found[temp] = blocks.core_parameters(network, divided, DROP)
    return found


def core_mirrors(folder, header, netlist, states):
    """Mirror currents against vg with x, y and vref held where the model puts them."""
    lines = opening("braze_core mirrors with the ports held", header, netlist) + [
        f"vreg vreg 0 {VREG}", f"vgate vg 0 {VREG}",
        "vax x 0 0.6", "vay y 0 0.6", "var vref 0 0.6",
        "vibn ibn 0 1", "viptat iptat 0 1",
        "xcore vreg 0 vg x y vref ibn iptat braze_core",
        ".options reltol=1e-6 vntol=1e-9",
        ".control", "set wr_singlescale", "set wr_vecnames"]
    for temp in TEMPS:
        state = states[temp]
        lines += [f"option temp={temp}",
                  f"alter vax dc={state.vx:.9f}", f"alter vay dc={state.vy:.9f}", f"alter var dc={state.vref:.9f}",
                  f"alter vgate dc={VREG}", "op"]
        for port, source in blocks.PORTS.items():
            lines += [f"let network_{temp}_{port} = {source}", f"print network_{temp}_{port}"]
        lines += ["dc vgate {} {} {}".format(*GATE_SWEEP), f"wrdata mirror_{temp}.txt i(vax) i(vay) i(var)"]
    log = simulate(folder, "core_mirrors", "\n".join(lines + [".endc", ".end", ""]))
    figures = blocks.read_figures(log)
    found = {}
    for temp in TEMPS:
        network = {port: blocks.figure(figures, f"network_{temp}_{port}") for port in blocks.PORTS}
        columns = blocks.read_table(folder / f"mirror_{temp}.txt")
        found[temp] = blocks.mirror_ratios(columns, network, states[temp].i_mirror)
    return found


def amplifier(folder, header, netlist, states, gates):
    """Input offset of braze_amp with braze_trim at each code, out held at the mirror gate by a servo.

    The core runs with its ports held, only to feed iptat. The servo sets inp - inn so that out
    sits at the gate voltage that the model's current needs, which is where the loop holds it."""
    lines = opening("braze_amp and braze_trim input offset", header, netlist) + [
        f"vreg vreg 0 {VREG}", f"vgate vg 0 {VREG - 1}",
        "vax x 0 0.6", "vay y 0 0.6", "var vref 0 0.6",
        "vibn ibn 0 1",
        "xcore vreg 0 vg x y vref ibn iptat braze_core",
        "vinn inn 0 0.6",
        "eservo inp inn mid out 1",
        f"vmid mid 0 {VREG - 1}",
        "xamp vreg 0 inp inn out iptat lda ldb cal calb rst rstb braze_amp",
        "xtrim vreg 0 vg lda ldb s sb h hb m0 m1 m2 m3 m4 vref braze_trim",
        "vcal cal 0 0", f"vcalb calb 0 {VREG}", "vrst rst 0 0", f"vrstb rstb 0 {VREG}",
        "vs s 0 0", f"vsb sb 0 {VREG}", "vh h 0 0", f"vhb hb 0 {VREG}",
        *[f"vm{bit} m{bit} 0 0" for bit in range(trim.BITS)],
        ".nodeset v(iptat)=1.0 v(xamp.tail)=1.72 v(xamp.da)=0.91 v(lda)=0.71 v(ldb)=0.71",
        ".nodeset v(xamp.pb)=1.40 v(xamp.sa)=0.2 v(xamp.sb)=0.2",
        ".nodeset v(xtrim.nd)=0.53 v(xtrim.r)=0.6 v(xtrim.tail)=1.59 v(xtrim.na)=0.6 v(xtrim.n1)=1.37 v(xtrim.pd)=1.46",
        # 1 TOhm shunts give the extracted amplifier's floating metal a path, without which each
        # operating point takes several seconds of gmin stepping; they move the offset by nanovolts.
        ".options reltol=1e-6 vntol=1e-9 rshunt=1e12",
        ".control"]
    for temp in TEMPS:
        state, gate = states[temp], gates[temp]
        lines += [f"option temp={temp}",
                  f"alter vax dc={state.vx:.9f}", f"alter vay dc={state.vy:.9f}", f"alter var dc={state.vref:.9f}",
                  f"alter vinn dc={state.vy:.9f}", f"alter vgate dc={gate:.9f}", f"alter vmid dc={gate:.9f}"]
        codes = dict(TRIM_CODES, **(TRIM_CODES_CAL if temp == CALIBRATION_TEMP else {}))
        for label, values in codes.items():
            lines += controls(values, VREG) + ["op", f"let vos_{temp}_{label} = v(inp) - v(inn)", f"print vos_{temp}_{label}"]
        if temp == CALIBRATION_TEMP:
            # gain from a second servo target, at code 0
            lines += controls((0, 0, 0), VREG) + [
                f"alter vmid dc={gate + GAIN_SHIFT:.9f}", "op", "let vos_shifted = v(inp) - v(inn)", "print vos_shifted"]
    log = simulate(folder, "amplifier", "\n".join(lines + [".endc", ".end", ""]))
    return blocks.read_figures(log)


# TRANSISTORS

def raw_nodesets(path):
    """.nodeset lines for every node voltage of an ASCII raw file of one operating point."""
    text = path.read_text()
    if "Values:" not in text:
        raise RunError(f"{path} holds no values")
    head, values = text.split("Values:", 1)
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+(\S+)\s*$", head.split("Variables:", 1)[-1])
    numbers = values.split()[1:]
    if not names or len(numbers) != len(names):
        raise RunError(f"{path} has {len(names)} names and {len(numbers)} values")
    lines = []
    for (name, kind), number in zip(names, numbers):
        if kind == "voltage" and name.startswith("v(") and "#" not in name:
            lines.append(f".nodeset {name}={float(number):.12g}")
    return lines


def reference(folder, header, netlist):
    """braze_analog with code +5 held: one power-up at the hottest point, then operating points
    downward in temperature, each started from the one before.

    A cold DC solve finds no point. Going upward at tt, the direct solve failed between 100 and
    110 C, where the start-up block's por delay string moves by tenths of a volt. A point whose
    direct solve fails is a power-up of its own, counted in reference_fallbacks."""
    analog = (ROOT / "spice" / "braze_analog.sp").read_text().replace("$ROOT", str(ROOT))
    (folder / "braze_analog.sp").write_text(analog)
    circuit = opening("braze_analog with code +5 held", header, netlist) + [
        f".include {STDCELLS}", ".include braze_analog.sp", f".include {ROOT}/benches/drivers.sp",
        "vsupply vdda 0 {vdd}", "vlogic vddd 0 {vddd}", "ren vddd en 1k",
        "xlevels vddd 0 hold short cal rst s h m0 m1 m2 m3 m4 braze_code5_levels",
        "xanalog vdda vddd 0 en hold short cal rst s h m0 m1 m2 m3 m4 vref cmp ok por braze_analog",
        "cload vref 0 1p",
        ".options method=gear reltol=1e-5 gmin=1e-11 klu"]
    power_up = "optran 0 0 0 20n 30u 0"  # the tc bench's power-up from zero
    points, fallbacks, nodesets = {}, 0, []
    for temp in sorted(TEMPS, reverse=True):
        name = f"reference_{temp}c"
        ending = ["op", "set filetype=ascii", f"write {name}.raw all",
                  "let vref_point = v(vref)", "let vos_point = v(xanalog.xref.x) - v(xanalog.xref.y)",
                  "print vref_point vos_point", ".endc", ".end", ""]
        # Newton from the point before, without gmin or source stepping. ngspice's own fallback
        # then runs a transient from that point, which stops at slow, so a failed point is
        # taken again as a whole power-up.
        try:
            if not nodesets:
                raise RunError("first point")
            log = simulate(folder, name, "\n".join(circuit + nodesets + [
                ".control", f"option temp={temp}", "optran 1 0 0 20n 30u 0", *ending]))
            if "Transient op started" in log:
                raise RunError(f"{name} fell back to a transient")
        except RunError:
            fallbacks += bool(nodesets)
            log = simulate(folder, name, "\n".join(circuit + [
                ".control", f"option temp={temp}", power_up, *ending]))
        figures = blocks.read_figures(log)
        points[temp] = blocks.figure(figures, "vref_point"), blocks.figure(figures, "vos_point")
        nodesets = raw_nodesets(folder / f"{name}.raw")
    return points, fallbacks


# MODEL

def evaluate(folder, header, netlist):
    parameters = core_network(folder, header, netlist)

    first_pass = {temp: core.solve(parameters[temp][0]) for temp in TEMPS}
    mirrors = core_mirrors(folder, header, netlist, first_pass)
    tuned = {}
    for temp in TEMPS:
        mirror_x, mirror_ref, _ = mirrors[temp]
        base = parameters[temp][0]
        tuned[temp] = core.CoreParameters(base.unit_log, base.r1, base.r2a, base.r2b, base.r3_current,
                                          mirror_x=mirror_x, mirror_ref=mirror_ref)
    second_pass = {temp: core.solve(tuned[temp]) for temp in TEMPS}
    gates = {temp: mirrors[temp][2] for temp in TEMPS}

    offsets = amplifier(folder, header, netlist, second_pass, gates)
    model = {}
    for temp in TEMPS:
        vos = blocks.figure(offsets, f"vos_{temp}_held")
        model[temp] = core.solve(tuned[temp], vos)

    figures = {}
    transistors, fallbacks = reference(folder, header, netlist)
    errors = [(model[temp].vref - transistors[temp][0]) * 1e3 for temp in TEMPS]
    figures["vref_err_mv"] = max(abs(error) for error in errors)
    figures["vref_err_signed_mv"] = max(errors, key=abs)
    figures["reference_fallbacks"] = fallbacks
    figures["model_vref27_v"] = model[27].vref
    figures["transistor_vref27_v"] = transistors[27][0]
    figures["model_tc_ppm"] = box_tc_ppm(list(TEMPS), [model[temp].vref for temp in TEMPS])
    figures["transistor_tc_ppm"] = box_tc_ppm(list(TEMPS), [transistors[temp][0] for temp in TEMPS])
    figures["model_vos27_mv"] = model[27].vx * 1e3 - model[27].vy * 1e3
    figures["transistor_vos27_mv"] = transistors[27][1] * 1e3

    base27 = tuned[27]
    figures["offset_gain"] = core.vref_slope_vos(base27, blocks.figure(offsets, "vos_27_held"))
    r2 = 0.5 * (base27.r2a(model[27].vx) + base27.r2b(model[27].vy))
    r3 = model[27].vref / base27.r3_current(model[27].vref)
    figures["offset_gain_first_order"] = core.offset_gain(base27.r1, r2, r3)
    figures["first_order_vref27_v"] = core.first_order_vref(model[27].vy, base27.r1, r2, r3, 27,
                                                            blocks.figure(offsets, "vos_27_held"))
    figures["core_current27_ua"] = model[27].i_mirror * 1e6
    figures["mirror_x27"] = base27.mirror_x
    figures["mirror_ref27"] = base27.mirror_ref / 2
    figures["q1_units27"] = blocks.emitter_ratio_seen(base27, parameters[27][1], model[27].vx)

    transfer = blocks.trim_transfer(offsets, CALIBRATION_TEMP)
    figures["trim_lsb_mv"] = transfer.step * 1e3
    figures["trim_dnl_msb_lsb"] = transfer.dnl_msb()
    figures["trim_half_lsb"] = transfer.half_lsb()
    steps = {temp: (blocks.figure(offsets, f"vos_{temp}_p31") - blocks.figure(offsets, f"vos_{temp}_n31")) / 62 for temp in TEMPS}
    figures["trim_lsb_drift_pct"] = (steps[TEMPS[-1]] - steps[TEMPS[0]]) / steps[CALIBRATION_TEMP] * 100
    shift = blocks.figure(offsets, f"vos_{CALIBRATION_TEMP}_c0") - blocks.figure(offsets, "vos_shifted")
    figures["amp_gain_db"] = 20 * math.log10(GAIN_SHIFT / abs(shift))
    figures["amp_offset27_mv"] = blocks.figure(offsets, "vos_27_c0") * 1e3

    # offset readback: the logic's search on the amplifier's own offset at code 0
    code, residual = trim.calibrate(transfer, transfer.zero)
    figures["model_cal_code"] = code
    figures["model_cal_residual_mv"] = residual * 1e3

    # Supply rejection from the pre-regulator's and the reference's small-signal runs, at the
    # operating point that the reference sweep found at the corner's own temperature.
    corner_temp = round(float(os.environ["SIGNOFF_TEMP"]))
    if corner_temp not in TEMPS:
        raise RunError(f"the corner's {corner_temp} C is not a temperature of the reference sweep")
    settled = psrr.settled_voltages(folder / f"reference_{corner_temp}c.raw")
    rejection = psrr.block_runs(folder, header, netlist, dict(os.environ), settled)
    figures["model_psrr_10k_db"] = psrr.band_minimum_db(rejection, 0, 10e3)
    figures["model_psrr_1m_db"] = float(psrr.psrr_db([1e6], rejection)[0])
    figures["model_prereg_dc_db"] = -20 * math.log10(abs(psrr.block_transfer([1.0], rejection["prereg"])[0]))

    with open(folder / "model.txt", "w") as table:
        table.write("temp model_vref transistor_vref model_vos transistor_vos\n")
        for temp in TEMPS:
            table.write(f"{temp} {model[temp].vref:.9f} {transistors[temp][0]:.9f} "
                        f"{model[temp].vx - model[temp].vy:.9e} {transistors[temp][1]:.9e}\n")
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        figures = evaluate(folder, header, netlist)
    except (RunError, blocks.BlockRunError, psrr.SimulationError, CurveError, KeyError, ValueError,
            subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
