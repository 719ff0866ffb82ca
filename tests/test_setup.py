import ast
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

# run with the kit's own Python ($PYTHON_EXE), which brings klayout
KIT_PYTHON_SCRIPTS = {"doc/plots/ring_layout.py"}


def requirements(path=ROOT / "requirements.txt"):
    names = []
    for line in path.read_text().splitlines():
        line = line.split("#")[0].strip()
        if line:
            if not re.fullmatch(r"[A-Za-z0-9_.-]+", line):
                raise ValueError(f"requirements.txt: '{line}' is not a plain package name")
            names.append(line.lower())
    return names


def imported_modules(path):
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            found.update(alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            found.add(node.module.split(".")[0])
    return found


def third_party_imports():
    files = subprocess.run(["git", "ls-files", "*.py"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    own = {pathlib.Path(name).stem for name in files}
    found = {}
    for name in files:
        if name in KIT_PYTHON_SCRIPTS:
            continue
        for module in imported_modules(ROOT / name) - own - set(sys.stdlib_module_names):
            found.setdefault(module, []).append(name)
    return found


def test_requirements_name_every_package_that_the_scripts_import():
    found = third_party_imports()
    assert sorted(found) == sorted(requirements()), found


def test_requirements_refuse_a_garbled_line(tmp_path):
    (tmp_path / "requirements.txt").write_text("numpy\nscipy control\n")
    with pytest.raises(ValueError, match="scipy control"):
        requirements(tmp_path / "requirements.txt")


def test_an_import_in_a_function_is_found(tmp_path):
    script = tmp_path / "script.py"
    script.write_text("import os\n\ndef plot():\n    import matplotlib.pyplot as plt\n    from scipy import signal\n")
    assert imported_modules(script) == {"os", "matplotlib", "scipy"}


def dry_run(project, *goals):
    done = subprocess.run(["make", "-n", "-C", str(project), *goals], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout


@pytest.mark.parametrize("goal", ["loop", "test", "pytest", "rnm", "hold", "budget", "loop-sweep", "datasheet"])
def test_every_target_installs_the_packages_first(project, goal):
    lines = dry_run(project, goal).splitlines()
    installs = [index for index, line in enumerate(lines) if "pip install" in line]
    assert len(installs) == 1
    assert "-m pip install" in lines[installs[0]] and "-r requirements.txt" in lines[installs[0]]
    python_steps = [index for index, line in enumerate(lines) if "signoff " in line or "python3 " in line and "pip" not in line]
    assert python_steps and min(python_steps) > installs[0]


def test_the_packages_install_once_for_each_change_of_the_list(project):
    stamp = project / "build/python-packages.stamp"
    stamp.parent.mkdir()
    stamp.touch()
    assert "pip install" not in dry_run(project, "python-packages")
    subprocess.run(["touch", "-d", "+1 minute", str(project / "requirements.txt")], check=True)
    assert "pip install" in dry_run(project, "python-packages")


def test_ci_installs_through_the_make_step():
    text = (ROOT / ".ci/run").read_text()
    assert not re.search(r"(?m)^[^#]*\bpip\b", text)
    steps = [line.strip() for line in text.splitlines() if line.strip().startswith("make ")]
    assert steps[-2:] == ["make --no-print-directory python-packages", "make test"]
