import struct
from pathlib import Path

import pytest

from braze_measure import devices

CASES = Path(__file__).resolve().parent / "cases"


def raw_file(path, names, rows):
    head = ["Title: case", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"{len(row)}d", *row) for row in rows)
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + body)


def test_flatten_names_every_kit_device():
    subckts, top = devices.read_netlist(CASES / "devices_deck.sp")
    found = []
    devices.flatten(subckts, top, "", {}, found)
    assert found == [("xtop.xn", "sg13_hv_nmos", ["vdd", "in", "out", "0"]),
                     ("xtop.xp", "sg13_hv_pmos", ["out", "in", "vdd", "vdd"]),
                     ("xtop.xq", "npn13G2", ["out", "out", "0", "0"])]


def test_peak_and_time_over_limit(tmp_path, capsys):
    # 3.3 V across the drain and source of both MOS from 1 us on; each step ending over the limit counts
    raw_file(tmp_path / "case.raw", ["time", "v(vdd)", "v(in)", "v(out)"],
             [(0.0, 0.0, 0.0, 0.0), (1e-6, 3.5, 1.0, 0.2), (2e-6, 3.5, 1.0, 0.2), (3e-6, 3.5, 1.0, 0.2)])
    assert devices.main([str(tmp_path / "case.raw"), "--deck", str(CASES / "devices_deck.sp"),
                         "--report", str(tmp_path / "devices.txt")]) == 0
    printed = capsys.readouterr().out
    assert "mos_peak_v = 3.3000" in printed
    assert "npn_peak_v = 0.2000" in printed
    assert "mos_over = 2" in printed
    lines = (tmp_path / "devices.txt").read_text().splitlines()
    assert lines[1].split()[3:] == ["3.3000", "1.000", "3.0000"]


def test_unsaved_net_fails(tmp_path):
    raw_file(tmp_path / "case.raw", ["time", "v(vdd)"], [(0.0, 0.0), (1e-6, 3.3)])
    assert devices.main([str(tmp_path / "case.raw"), "--deck", str(CASES / "devices_deck.sp"),
                         "--report", str(tmp_path / "devices.txt")]) == 1


def test_text_raw_fails(tmp_path):
    (tmp_path / "case.raw").write_text("Title: case\nValues:\n0 0\n")
    with pytest.raises(ValueError, match="not a binary raw"):
        devices.read_raw(tmp_path / "case.raw")
