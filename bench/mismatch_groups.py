# ==========================================================
# mismatch_groups.py  Which devices' mismatch sets a figure
# ==========================================================
# Reruns one deck of a signoff mismatch run (its run.sp and cells.spice)
# on fixed seeds, with mismatch left on in one group of devices at a
# time and turned off (mm_ok=0) in every other kit device. Each group's
# spread over the seeds is its share of the whole spread; the shares add
# as variances. Turning devices off changes the order of the draws, so a
# group's seeds are other draws than the whole run's seeds: the study
# compares spreads, not single seeds.
#
#   python3 bench/mismatch_groups.py RUNDIR GROUPS --seeds 16 --figure NAME
#       [--post COMMAND] [-j N] [--out DIR]
#
# GROUPS is a text file: one group a line, "name: subckt:instance ...",
# where an instance may end in * to match a prefix. The groups "all"
# (mismatch everywhere) and "none" (nowhere) are always run.
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

KIT_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim")


class StudyError(Exception):
    pass


def read_groups(path):
    groups = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            if ":" not in line:
                raise StudyError(f"{path}:{number}: no group name")
            name, members = line.split(":", 1)
            patterns = []
            for member in members.split():
                if ":" not in member:
                    raise StudyError(f"{path}:{number}: {member} is not subckt:instance")
                patterns.append(tuple(member.lower().split(":", 1)))
            if not patterns:
                raise StudyError(f"{path}:{number}: group {name} is empty")
            groups[name.strip()] = patterns
    if not groups:
        raise StudyError(f"{path}: no groups")
    return groups


def member(patterns, scope, instance):
    for subckt, pattern in patterns:
        if subckt != scope:
            continue
        if pattern.endswith("*") and instance.startswith(pattern[:-1]):
            return True
        if instance == pattern:
            return True
    return False


def mark(lines, patterns, used):
    """Lines with mm_ok=0 added to every kit device outside `patterns`
    (None keeps all of them on, an empty list turns all of them off)."""
    scope = ""
    marked = []
    for line in lines:
        fields = line.split()
        lower = [field.lower() for field in fields]
        if lower and lower[0] == ".subckt":
            scope = lower[1]
        elif lower and lower[0] == ".ends":
            scope = ""
        elif lower and lower[0].startswith("x"):
            kit = [index for index, field in enumerate(lower) if field in KIT_DEVICES]
            if kit:
                inside = patterns is None or member(patterns, scope, lower[0])
                if inside and patterns:
                    used.add((scope, lower[0]))
                if not inside:
                    fields.insert(kit[0] + 1, "mm_ok=0")
                    line = " ".join(fields) + "\n"
        marked.append(line)
    return marked


def figure_of(text, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise StudyError(f"{name} printed {len(found)} times")
    return float(found[0])


def run_one(folder, name, post):
    log = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    text = log.stdout
    if log.returncode != 0:
        raise StudyError(f"{folder}: ngspice exit {log.returncode}")
    if post:
        # post scripts read their tables from SIGNOFF_DIR, as under signoff
        environment = dict(os.environ, SIGNOFF_DIR=os.path.abspath(folder))
        result = subprocess.run(post, shell=True, cwd=folder, env=environment, capture_output=True, text=True)
        if result.returncode != 0:
            raise StudyError(f"{folder}: post exit {result.returncode}: {result.stderr.strip()}")
        text = result.stdout
    return [figure_of(text, each) for each in name.split(",")]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("rundir", help="a signoff run folder (OUT/spec/BENCH/CORNER) with run.sp and cells.spice")
    parser.add_argument("groups")
    parser.add_argument("--seeds", type=int, default=16)
    parser.add_argument("--figure", required=True, help="printed names, with commas between them")
    parser.add_argument("--post", default="")
    parser.add_argument("-j", type=int, default=4)
    parser.add_argument("--out", default="build/mismatch_groups")
    options = parser.parse_args()
    try:
        groups = read_groups(options.groups)
        # ngspice reads the kit's model set-up from .spiceinit in the folder
        # where it runs; signoff keeps it in the spice folder of its run
        init = os.path.join(options.rundir, "..", "..", "..", "spice", ".spiceinit")
        if not os.path.isfile(init):
            raise StudyError(f"{init}: no such file")
        decks = {}
        for name in ("run.sp", "cells.spice"):
            path = os.path.join(options.rundir, name)
            if not os.path.isfile(path):
                raise StudyError(f"{path}: no such file")
            with open(path) as handle:
                decks[name] = handle.readlines()
        if not any(line.lower().startswith(".option seed=") for line in decks["run.sp"]):
            raise StudyError("run.sp has no .option seed= line")

        jobs = []
        used = set()
        plan = {"all": None, "none": []}
        plan.update(groups)
        shutil.rmtree(options.out, ignore_errors=True)
        for group, patterns in plan.items():
            marked = {name: mark(lines, patterns, used) for name, lines in decks.items()}
            for seed in range(1, options.seeds + 1):
                folder = os.path.join(options.out, f"{group}_{seed}")
                os.makedirs(folder)
                for name, lines in marked.items():
                    if name == "run.sp":
                        lines = [re.sub(r"^\.option seed=\d+", f".option seed={seed}", line, flags=re.I)
                                 for line in lines]
                    with open(os.path.join(folder, name), "w") as handle:
                        handle.writelines(lines)
                shutil.copy(init, folder)
                jobs.append((group, seed, folder))
        for group, patterns in groups.items():
            for pattern in patterns:
                if not any(member([pattern], scope, instance) for scope, instance in used):
                    raise StudyError(f"group {group}: {pattern[0]}:{pattern[1]} matches no device")

        with ThreadPoolExecutor(options.j) as pool:
            results = list(pool.map(lambda job: run_one(job[2], options.figure, options.post), jobs))
    except StudyError as error:
        print(f"mismatch_groups: {error}", file=sys.stderr)
        return 1

    for index, figure in enumerate(options.figure.split(",")):
        values = {}
        for (group, seed, _), value in zip(jobs, results):
            values.setdefault(group, []).append(value[index])
        print(f"{figure} over seeds 1 to {options.seeds}")
        print(f"{'group':<14} {'mean':>10} {'sigma':>10} {'worst':>10}")
        nominal = np.mean(values["none"])
        for group, numbers in values.items():
            numbers = np.array(numbers)
            worst = numbers[np.argmax(np.abs(numbers - nominal))]
            sigma = numbers.std(ddof=1) if len(numbers) > 1 else 0.0
            print(f"{group:<14} {numbers.mean():10.3f} {sigma:10.3f} {worst:10.3f}")
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
