import argparse
from importlib.metadata import version

import pytest

from jetty_effort import cli


@pytest.mark.parametrize("arguments, message", [
    (["calibrate", "--temps", "126"], "outside -40 to 125"),
    (["calibrate", "--temps", "-41"], "outside -40 to 125"),
    (["calibrate", "--temps", "27,abc"], "not a comma-separated list"),
    (["calibrate", "--temps", "27,27"], "names a temperature twice"),
    (["calibrate", "--temps", "27,27.2", "--jobs", "1"], "27 and 27.2 °C both take the Liberty tag 027C"),
    (["measure", "--cells", "nand3_2", "--temps", "-40.4,-39.6", "--jobs", "1"], "both take the Liberty tag n40C"),
    (["calibrate", "--corner", "ff"], "unknown corner 'ff'"),
    (["measure", "--cells", "nand3_2", "--corner", "xx"], "unknown corner 'xx'"),
    (["measure", "--cells", "nand3_2", "--kit", "nokit"], "unknown kit 'nokit'"),
    (["calibrate", "--kit", "nokit"], "unknown kit 'nokit'"),
    (["calibrate", "--temps", "nan"], "not a finite number"),
    (["calibrate", "--temps", "inf"], "not a finite number"),
    (["calibrate", "--temps", "-inf"], "not a finite number"),
    (["calibrate", "--temps", "27,nan"], "not a finite number"),
    (["measure", "--cells", "nand3_2", "--temps", "nan"], "not a finite number"),
    (["measure", "--cells", "nand3_2", "--temps", "inf"], "not a finite number"),
    (["measure", "--cells", "nand3_2", "--temps", "-inf"], "not a finite number"),
    (["measure", "--cells", "nand3_2", "--temps", "27,nan"], "not a finite number"),
    (["measure", "--cells", "nand3_2", "--mis-temperature", "nan"], "not a finite number"),
    (["measure", "--cells", "nand3_2", "--samples", "-1"], "--samples must be 0 or more"),
    (["fit", "--refine", "-1"], "--refine must be 0 or more"),
    (["fit", "--jobs", "0"], "--jobs must be at least 1"),
    (["calibrate", "--jobs", "0"], "--jobs must be at least 1"),
    (["measure", "--cells", "nosuch"], "known cells: inv_1, buf_1, nand3_2"),
    (["measure", "--cells", "nand3_2,nand3_2"], "named twice"),
    (["measure", "--cells", "nand3_2, nand3_2", "--jobs", "1"], "named twice"),
    (["measure", "--cells", "nand3_2,", "--jobs", "1"], "holds an empty name"),
    (["measure", "--cells", "nand3_2", "--temps", "150"], "outside -40 to 125"),
    (["write", "--liberty", "out"], "manifest.json is missing"),
    (["measure", "--cells", "nand3_2", "--jobs", "1"], "calibrate/tt.json is missing"),
])
def test_bad_input_is_refused_before_any_run(tmp_path, capsys, arguments, message):
    build = tmp_path / "build"
    assert cli.main(arguments + ["--build", str(build)]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert captured.out == ""
    assert not (build / "runs").exists()


def test_negative_temperature_list_is_read(tmp_path, capsys):
    assert cli.main(["calibrate", "--temps", "-40,130", "--build", str(tmp_path)]) == 1
    assert "temperature 130 °C is outside" in capsys.readouterr().err


def subcommands():
    parser = cli.parser()
    choices = next(action for action in parser._actions if isinstance(action, argparse._SubParsersAction)).choices
    return parser, choices


def test_every_option_has_help_with_its_default():
    parser, choices = subcommands()
    assert "calibrate, measure, fit, write, factors" in parser.description
    assert list(choices) == ["calibrate", "measure", "fit", "write", "factors"]
    for name, command in choices.items():
        for action in command._actions:
            if isinstance(action, (argparse._HelpAction, argparse._VersionAction)):
                continue
            assert action.help, (name, action.dest)
            assert "(default:" in action.help or "(required)" in action.help, (name, action.dest)
            assert ("(required)" in action.help) == action.required, (name, action.dest)
    defaults = {name: command.get_default("temps") for name, command in choices.items()}
    assert defaults == {"calibrate": "-40,27,125", "measure": "27", "fit": None, "write": None, "factors": None}


def test_write_takes_no_ngspice_options(tmp_path):
    _, choices = subcommands()
    options = {option for action in choices["write"]._actions for option in action.option_strings}
    assert options == {"-h", "--help", "--version", "--liberty", "--sample", "--build"}
    with pytest.raises(SystemExit) as exit:
        cli.main(["write", "--liberty", str(tmp_path), "--jobs", "2"])
    assert exit.value.code == 2


@pytest.mark.parametrize("arguments", [[], ["calibrate"], ["measure"], ["fit"], ["write"]])
def test_version_is_the_package_version(capsys, arguments):
    with pytest.raises(SystemExit) as exit:
        cli.main(arguments + ["--version"])
    assert exit.value.code == 0
    assert capsys.readouterr().out.strip() == f"jetty-effort {version('jetty-effort')}"


def test_added_cells_are_named_with_their_reasons():
    assert cli.added_message(["inv_1", "buf_1", "nand2_8"]) == (
        "added inv_1 and buf_1 because abc cannot map a library without an inverter and a buffer, "
        "and nand2_8 because abc's genlib reader needs a two-input NAND or NOR")
    assert cli.added_message(["buf_1", "nand2_8"]) == (
        "added buf_1 because abc cannot map a library without a buffer, "
        "and nand2_8 because abc's genlib reader needs a two-input NAND or NOR")
