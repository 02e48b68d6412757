"""Runs a post script on a run folder, as signoff does, and reads back the figures it prints."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_post(script, folder, *arguments, repeated=False):
    """Exit code, figures (a list of values each where repeated) and the whole output."""
    result = subprocess.run([sys.executable, script, *arguments], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)})
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            if repeated:
                figures.setdefault(name, []).append(float(value))
            else:
                figures[name] = float(value)
    return result.returncode, figures, result.stdout + result.stderr
