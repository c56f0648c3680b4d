# ==========================================================
# seeds.py  Per-seed THD table of a mismatch run for the datasheet
# ==========================================================
# Reads the sample folders of a `signoff sim ... thd --samples N` run
# (OUT/spec/thd/CORNER_sample_K/post.log) and writes one line a seed:
# THD, HD2 and HD3, or the reason that the seed gave no figure. A seed
# with no figure is a failure of the run and is listed as one.
import argparse
import os
import re
import statistics
import sys

from results import ResultsError, replace_between

FIGURES = ("thd_db", "hd2_db", "hd3_db")


def read_seed(folder):
    """({figure: value}, None) for a seed that printed every figure, else (None, reason)."""
    post = os.path.join(folder, "post.log")
    if not os.path.isdir(folder):
        return None, "no run folder"
    if not os.path.isfile(post):
        return None, "no post.log: the simulation gave no waveform"
    with open(post) as handle:
        text = handle.read()
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            return None, f"{name} printed {len(found)} times"
        try:
            figures[name] = float(found[0])
        except ValueError:
            return None, f"{name} is not a number: {found[0]}"
    return figures, None


def collect(run, corner, seeds):
    rows = []
    for seed in range(1, seeds + 1):
        folder = os.path.join(run, "spec", "thd", f"{corner}_sample_{seed}")
        figures, reason = read_seed(folder)
        rows.append((seed, figures, reason))
    return rows


def summary(rows, limit):
    good = [figures["thd_db"] for _, figures, _ in rows if figures]
    failed = [seed for seed, figures, _ in rows if not figures]
    over = [seed for seed, figures, _ in rows if figures and figures["thd_db"] > limit]
    parts = [f"{len(rows)} seeds: {len(good)} with a figure, {len(failed)} failed"]
    if good:
        worst_seed = max((figures["thd_db"], seed) for seed, figures, _ in rows if figures)
        parts.append(f"worst {worst_seed[0]:.2f} dB (seed {worst_seed[1]}), "
                     f"median {statistics.median(good):.2f} dB")
    parts.append(f"{len(over)} above {limit:g} dB" + (f" (seeds {', '.join(map(str, over))})" if over else ""))
    if failed:
        parts.append(f"failed seeds {', '.join(map(str, failed))}")
    return "; ".join(parts) + "."


def render_rst(rows, caption):
    out = [caption, "", ".. list-table::", "   :header-rows: 1", "",
           "   * - Seed", "     - THD (dB)", "     - HD2 (dB)", "     - HD3 (dB)"]
    for seed, figures, reason in rows:
        out.append(f"   * - {seed}")
        if figures:
            out += [f"     - {figures[name]:.2f}" for name in FIGURES]
        else:
            out += [f"     - failed: {reason}", "     - ", "     - "]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the --out folder of the signoff sim run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, required=True)
    parser.add_argument("--limit", type=float, required=True, help="THD limit in dB for the count")
    parser.add_argument("--rst", help="reStructuredText file whose mismatch table is replaced")
    options = parser.parse_args()
    rows = collect(options.run, options.corner, options.seeds)
    text = summary(rows, options.limit)
    print(text)
    if options.rst:
        try:
            replace_between(options.rst, render_rst(rows, text), "rst", "mismatch", "doc/seeds.py")
        except (ResultsError, OSError) as error:
            print(f"seeds: {error}", file=sys.stderr)
            return 1
    return 1 if any(figures is None for _, figures, _ in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
