# ==========================================================
# rref.py  Model against transistors with Rref scaled
# ==========================================================
import argparse
import csv
import os
import sys

ROWS = ("thd_typ", "model_thd_typ")


def read_rows(folder):
    path = os.path.join(folder, "build", "run", "spec", "values.csv")
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    found = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if row.get("row") in ROWS and row.get("where") == "tt":
                try:
                    found[row["row"]] = float(row["value"])
                except (TypeError, ValueError):
                    raise ValueError(f"{path}: {row['row']} has no number")
    missing = [name for name in ROWS if name not in found]
    if missing:
        raise ValueError(f"{path}: no value for {' '.join(missing)}")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", help="copies of the project named by their Rref scale")
    options = parser.parse_args()
    try:
        table = [(float(os.path.basename(folder.rstrip("/"))), read_rows(folder)) for folder in options.folders]
    except ValueError as error:
        print(f"rref: {error}", file=sys.stderr)
        return 1
    print(f"{'Rref scale':>10}  {'thd bench (dB)':>14}  {'model (dB)':>10}  {'model - bench (dB)':>18}")
    for scale, values in sorted(table):
        transistors, model = values["thd_typ"], values["model_thd_typ"]
        print(f"{scale:>10.2f}  {transistors:>14.2f}  {model:>10.2f}  {model - transistors:>18.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
