# ==========================================================
# test_seeds.py  Per-seed table of the mismatch THD run
# ==========================================================
import os
import shutil

from conftest import CASES
from seeds import collect, read_seed, summary


def seed_folder(root, seed, text):
    folder = root / "spec" / "thd" / f"tt_sample_{seed}"
    os.makedirs(folder)
    if text is not None:
        (folder / "post.log").write_text(text)
    return folder


def good(thd, hd2, hd3):
    return f"thd_db = {thd}\nhd2_db = {hd2}\nhd3_db = {hd3}\n"


def test_figures_are_read(tmp_path):
    folder = seed_folder(tmp_path, 1, good(-50.5, -51.0, -60.2))
    figures, reason = read_seed(str(folder))
    assert reason is None
    assert figures == {"thd_db": -50.5, "hd2_db": -51.0, "hd3_db": -60.2}


def test_garbled_log_is_a_failure(tmp_path):
    folder = seed_folder(tmp_path, 1, None)
    shutil.copy(os.path.join(CASES, "garbled_seed.log"), folder / "post.log")
    figures, reason = read_seed(str(folder))
    assert figures is None
    assert "hd2_db" in reason


def test_missing_seed_is_a_failure_and_counted(tmp_path):
    seed_folder(tmp_path, 1, good(-50.0, -51.0, -60.0))
    seed_folder(tmp_path, 3, None)
    rows = collect(str(tmp_path), "tt", 3)
    assert [reason is None for _, _, reason in rows] == [True, False, False]
    text = summary(rows, -38)
    assert "1 with a figure, 2 failed" in text
    assert "failed seeds 2, 3" in text


def test_worst_is_the_highest_thd_and_over_limit_counted(tmp_path):
    for seed, thd in enumerate([-55.0, -37.5, -44.0], 1):
        seed_folder(tmp_path, seed, good(thd, thd, -70.0))
    text = summary(collect(str(tmp_path), "tt", 3), -38)
    assert "worst -37.50 dB (seed 2)" in text
    assert "1 above -38 dB (seeds 2)" in text
