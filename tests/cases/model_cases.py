"""Writes the model's test sweeps: an ideal npn13G2 unit, Q1 as eight units behind R1, and linear R2 and R3."""
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
THERMAL = 1.380649e-23 * 300.15 / 1.602176634e-19
SATURATION = 1e-16
R2 = 490e3
R1 = 4 * R2 / 54
R3 = 163e3
DROP = 0.07


def unit(volts):
    return SATURATION * math.exp(volts / THERMAL)


def q1(volts):
    low, high = 1e-30, volts / R1
    for _ in range(200):
        middle = 0.5 * (low + high)
        if THERMAL * math.log(middle / (8 * SATURATION)) + middle * R1 > volts:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def write(name, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    sweep = [0.45 + 0.005 * k for k in range(71)]
    network = [(v, unit(v), q1(v), v / R3) for v in sweep]
    write("model_network.txt", ["v-sweep", "i(vay)", "i(vax)", "i(var)"], network)
    write("model_missing.txt", ["v-sweep", "i(vay)", "i(vax)"], [row[:3] for row in network])
    divided = [(v, unit(v) + DROP / R2, q1(v) + DROP / R2) for v in sweep]
    write("model_divided.txt", ["v-sweep", "i(vay)", "i(vax)"], divided)
    garbled = (HERE / "model_network.txt").read_text().splitlines()
    garbled[20] = garbled[20].replace("e-", "x-", 1)
    (HERE / "model_garbled.txt").write_text("\n".join(garbled) + "\n")


if __name__ == "__main__":
    main()
