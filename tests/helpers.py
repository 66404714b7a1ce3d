# Shared test helpers

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_bench(module, environment, timeout=120):
    """Run python -m module from the project root, and return its result and printed figures."""
    result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=timeout)
    figures = [line for line in result.stdout.splitlines() if " = " in line]
    print(f"{module}: exit {result.returncode}, figures {figures}, {result.stderr.strip()}")
    return result, figures


def refuses(module, environment, timeout=120):
    """Run a bench that must fail, check that it exits non-zero with no figure, and return its result."""
    result, figures = run_bench(module, environment, timeout)
    assert result.returncode != 0, f"{module} exited 0"
    assert figures == [], f"{module} printed {figures}"
    return result
