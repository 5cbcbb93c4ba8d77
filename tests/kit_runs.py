# Runs of the KLayout comparison scripts, shared by the primitive and composite tests.
import os
import shutil
import subprocess
from pathlib import Path

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
FAULTS = TESTS / "faults"
SHARED = TESTS / "xor_kit.py"


def kit_path():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"


def run_script(tmp_path, script, klayout_path=None, **options):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not installed"
    home = tmp_path / "klayout_home"
    home.mkdir(exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=str(klayout_path or kit_path()), KLAYOUT_HOME=str(home))
    command = [klayout, "-zz", "-r", str(script)]
    for name, value in options.items():
        command += ["-rd", f"{name}={value}"]
    # a hung KLayout fails the test instead of blocking CI
    result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


def patched_copy(tmp_path, fault, scripts=()):
    """The package, and the scripts under tests/, copied to a temporary tree with one fault patch applied there."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "ring_monitor", copy / "ring_monitor", ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "tests").mkdir()
    for path in scripts:
        shutil.copy(path, copy / "tests" / path.name)
    tool = shutil.which("patch")
    assert tool, "patch is not installed"
    result = subprocess.run([tool, "-p1", "--batch", "--forward", "-i", str(FAULTS / fault)],
                            cwd=copy, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


def copy_with_fault(tmp_path, script, fault):
    """The script's copy in a patched tree (see patched_copy), beside the shared KLayout script."""
    return patched_copy(tmp_path, fault, (script, SHARED)) / "tests" / script.name
