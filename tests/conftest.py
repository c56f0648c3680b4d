# ==========================================================
# conftest.py  Import path for the measurement scripts
# ==========================================================
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "doc"))
CASES = os.path.join(ROOT, "tests", "cases")


def run_script(script, folder, *arguments):
    """Run a bench post script as signoff does, with SIGNOFF_DIR set to `folder`."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    command = [sys.executable, os.path.join(ROOT, "bench", script), *arguments]
    return subprocess.run(command, env=environment, capture_output=True, text=True)
