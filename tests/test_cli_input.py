import pytest

from jetty_effort import cli


@pytest.mark.parametrize("arguments, message", [
    (["calibrate", "--temps", "126"], "outside -40 to 125"),
    (["calibrate", "--temps", "-41"], "outside -40 to 125"),
    (["calibrate", "--temps", "27,abc"], "not a comma-separated list"),
    (["calibrate", "--temps", "27,27"], "names a temperature twice"),
    (["calibrate", "--corner", "ff"], "unknown corner 'ff'"),
    (["calibrate", "--jobs", "0"], "--jobs must be at least 1"),
    (["measure", "--cells", "nosuch"], "known cells: inv_1, buf_1, nand3_2"),
    (["measure", "--cells", "nand3_2,nand3_2"], "named twice"),
    (["measure", "--cells", "nand3_2", "--temps", "150"], "outside -40 to 125"),
    (["write", "--liberty", "out"], "manifest.json is missing"),
])
def test_bad_input_is_refused_before_any_run(tmp_path, capsys, arguments, message):
    build = tmp_path / "build"
    assert cli.main(arguments + ["--build", str(build)]) == 1
    assert message in capsys.readouterr().err
    assert not (build / "runs").exists()


def test_negative_temperature_list_is_read(tmp_path, capsys):
    assert cli.main(["calibrate", "--temps", "-40,130", "--build", str(tmp_path)]) == 1
    assert "temperature 130 °C is outside" in capsys.readouterr().err
