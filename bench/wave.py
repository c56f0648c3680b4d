# ==========================================================
# wave.py  Readers for ngspice wrdata tables
# ==========================================================
import math
import os


class WaveError(Exception):
    pass


def read_columns(path, columns):
    """Rows of a wrdata table as lists of floats, each exactly `columns` wide."""
    if not os.path.isfile(path):
        raise WaveError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise WaveError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise WaveError(f"{path}:{number}: not a number: {line.strip()}")
            if not all(math.isfinite(value) for value in values):
                raise WaveError(f"{path}:{number}: value not finite")
            rows.append(values)
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two rows")
    return rows


def run_file(name):
    """Path of a file that the deck wrote into its run folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)
