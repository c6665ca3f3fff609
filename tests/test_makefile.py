# =============================================================================
# test_makefile.py  make rebuilds only the steps whose inputs changed
# =============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parents[1]

# every record of the chain, in the order that the steps write them
RECORDS = ("build/lut/lut.json", "build/comparator/sizes.toml", "build/comparator_cm/sizes.toml",
           "build/comparator_main/sizes.toml", "build/sinks/sinks.json", "build/column/sizes.toml",
           "build/logic/logic.json", "build/reference/reference.json", "build/current/current.json")

COMMANDS = ("lut", "comparator", "sinks", "column", "logic", "reference", "current")

# ---------------------------------------------------------------- tree


@pytest.fixture
def tree(tmp_path):
    """A copy of the Makefile and sources with every record built after its inputs."""
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    shutil.copy(ROOT / "pyproject.toml", tmp_path / "pyproject.toml")
    shutil.copytree(ROOT / "src", tmp_path / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    installed = tmp_path / ".venv" / "installed"
    installed.parent.mkdir()
    installed.touch()

    # sources first, then the venv, then each record a second apart
    when = 1_000_000_000
    for path in (tmp_path / "src").rglob("*"):
        os.utime(path, (when, when))
    os.utime(tmp_path / "pyproject.toml", (when, when))
    os.utime(installed, (when + 10, when + 10))
    for index, name in enumerate(RECORDS):
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.touch()
        os.utime(path, (when + 20 + index, when + 20 + index))
    return tmp_path


def touch(tree, name):
    os.utime(tree / name, (2_000_000_000, 2_000_000_000))


def planned(tree, *targets):
    """The command lines that make would run for the targets."""
    result = subprocess.run(["make", "-n", "-C", str(tree), *targets], capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    return result.stdout


def steps(text):
    """The kakapo-sizer commands among the planned lines."""
    found = set()
    for line in text.splitlines():
        words = line.split()
        if "kakapo_sizer" in words[:-1]:
            found.add(words[words.index("kakapo_sizer") + 1])
    assert found <= set(COMMANDS), found
    return found


# ---------------------------------------------------------------- cases


def test_an_untouched_tree_rebuilds_nothing(tree):
    assert steps(planned(tree, "lut", "column", "logic", "reference", "current")) == set()


def test_the_current_step_alone_follows_its_own_source(tree):
    touch(tree, "src/kakapo_sizer/column/current.py")
    assert steps(planned(tree, "column")) == set()
    assert steps(planned(tree, "lut", "column", "logic", "current")) == {"current"}


def test_a_reinstalled_venv_keeps_the_tables_and_the_column(tree):
    touch(tree, ".venv/installed")
    assert steps(planned(tree, "lut", "column", "logic", "current")) == set()


def test_a_template_that_the_column_renders_rebuilds_the_column_and_after(tree):
    touch(tree, "src/kakapo_sizer/templates/column_paths.spice.j2")
    assert steps(planned(tree, "lut", "column", "logic", "reference", "current")) == \
        {"column", "logic", "reference", "current"}


def test_the_reference_cell_follows_its_template_and_the_current_after_it(tree):
    touch(tree, "src/kakapo_sizer/templates/reference_cell.spice.j2")
    assert steps(planned(tree, "column", "logic", "reference", "current")) == {"reference", "current"}


def test_a_lut_source_rebuilds_the_whole_chain(tree):
    touch(tree, "src/kakapo_sizer/lut/sweep.py")
    assert {"lut", "comparator", "sinks", "column", "logic", "reference", "current"} <= \
        steps(planned(tree, "lut", "comparator", "comparator_main", "sinks", "column", "logic", "current"))


def test_the_logic_rebuilds_the_column_whose_netlist_holds_it(tree):
    touch(tree, "src/kakapo_sizer/column/logic.py")
    assert steps(planned(tree, "lut", "column", "logic", "current")) == {"column", "logic", "reference", "current"}


def test_the_common_mode_check_rebuilds_its_comparator_and_what_reads_it(tree):
    touch(tree, "src/kakapo_sizer/column/common_mode.py")
    assert steps(planned(tree, "comparator_main", "sinks")) == set()
    assert steps(planned(tree, "comparator_cm", "column", "current")) == {"comparator", "column", "logic", "reference", "current"}
