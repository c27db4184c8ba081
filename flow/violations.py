import json
import sys

KEY = "detailedroute__route__drc_errors"


def violations(path):
    with open(path) as file:
        metrics = json.load(file)
    if not isinstance(metrics, dict) or KEY not in metrics:
        raise ValueError(f"{path} has no {KEY}")
    count = metrics[KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"{path} gives {KEY} as {count!r}, not a count")
    return count


def main(argv):
    if len(argv) != 2:
        print("usage: violations.py 5_2_route.json", file=sys.stderr)
        return 2
    try:
        print(f"violations = {violations(argv[1])}")
    except (OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
