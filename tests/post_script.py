# ============================================================================
# post_script.py  -  run a bench post script on staged inputs
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run(post, folder):
    """Run a post script as the sign-off tool does, on the files in folder."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), ROOT=str(ROOT))
    return subprocess.run([sys.executable, str(post)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False)


def figures(output):
    """The 'name = value' lines of a post script's output."""
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values
