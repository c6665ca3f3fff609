# =============================================================================
# test_cli.py  command line on good and bad input
# =============================================================================

from click.testing import CliRunner

from kakapo_sizer import comparator
from kakapo_sizer.cli import main


# ---------------------------------------------------------------- helpers


def run(*words):
    return CliRunner().invoke(main, list(words))


def files_in(folder):
    return sorted(path.name for path in folder.rglob("*")) if folder.exists() else []


# ---------------------------------------------------------------- good input


def test_netlist_is_written(tmp_path):
    result = run("netlist", "comparator", "--out", str(tmp_path))
    assert result.exit_code == 0, result.output
    assert (tmp_path / "comparator" / "comparator.spice").read_text().startswith("*")


def test_sizes_file_is_read(tmp_path):
    sizes = tmp_path / "sizes.toml"
    lines = []
    for group, value in comparator.STARTING_SIZES.items():
        width = 3.0 if group == "cross" else value["w"]
        lines.append(f'{group} = {{ w = {width}, l = {value["l"]}, fingers = {value.get("fingers", 1)} }}')
    sizes.write_text("\n".join(lines))
    result = run("netlist", "comparator", "--out", str(tmp_path / "build"), "--sizes", str(sizes))
    assert result.exit_code == 0, result.output
    assert "w=3 l=0.15" in (tmp_path / "build" / "comparator" / "comparator.spice").read_text()


# ---------------------------------------------------------------- bad input


def test_wrong_kit_is_refused_and_writes_nothing(tmp_path):
    for command in ("netlist", "layout"):
        result = run(command, "comparator", "--pdk", "nokit", "--out", str(tmp_path))
        assert result.exit_code == 1
        assert "nokit" in result.output and "sky130" in result.output
        assert files_in(tmp_path) == []


def test_missing_sizes_file_is_refused_and_writes_nothing(tmp_path):
    result = run("netlist", "comparator", "--out", str(tmp_path / "build"), "--sizes", str(tmp_path / "absent.toml"))
    assert result.exit_code == 1
    assert "cannot read sizes" in result.output
    assert files_in(tmp_path / "build") == []


def test_garbled_sizes_are_refused_and_write_nothing(tmp_path):
    cases = {
        "broken.toml":  "input = { w = 6.0, l = ",
        "missing.toml": "input = { w = 6.0, l = 1.0 }\n",
        "wrong.toml":   "\n".join(f"{group} = {{ w = 1.0, l = 0.5 }}" for group in
                                  ("clock_p", "clock_n", "tail", "cross", "latch", "reset", "nor_p", "nor_n"))
                        + '\ninput = { w = "wide", l = 1.0 }\n',
    }
    for name, text in cases.items():
        sizes = tmp_path / name
        sizes.write_text(text)
        for command in ("netlist", "layout"):
            result = run(command, "comparator", "--out", str(tmp_path / "build"), "--sizes", str(sizes))
            assert result.exit_code == 1, (name, result.output)
            assert result.output.startswith("kakapo-sizer: "), result.output
            assert files_in(tmp_path / "build") == [], name


def test_failed_build_keeps_the_earlier_files(tmp_path):
    assert run("netlist", "comparator", "--out", str(tmp_path)).exit_code == 0
    before = (tmp_path / "comparator" / "comparator.spice").read_text()
    sizes = tmp_path / "broken.toml"
    sizes.write_text("input = ")
    assert run("netlist", "comparator", "--out", str(tmp_path), "--sizes", str(sizes)).exit_code == 1
    assert (tmp_path / "comparator" / "comparator.spice").read_text() == before
    assert files_in(tmp_path) == ["broken.toml", "comparator", "comparator.spice"]
