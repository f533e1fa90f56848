import io
import random
import shutil
from pathlib import Path

import pytest

from jetty_effort import cli
from jetty_effort.spice import Cache, Deck, DeckError, deck_key, run_decks
from synthetic import write_calibration

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("command", [["calibrate", "--temps", "27"], ["measure", "--cells", "inv_1"]])
def test_netlist_of_random_bytes_is_named(tmp_path, capsys, command):
    netlists = tmp_path / "extracted"
    shutil.copytree(ROOT / "build" / "extracted", netlists)
    garbled = netlists / "sky130_fd_sc_hd__inv_1.spice"
    garbled.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(UnicodeDecodeError):
        garbled.read_text()

    build = tmp_path / "build"
    write_calibration(build)
    assert cli.main(command + ["--netlists", str(netlists), "--build", str(build)]) == 1
    error = capsys.readouterr().err
    assert f"{garbled.resolve()} is not a text netlist" in error
    assert len(error.splitlines()) == 1
    assert not (build / "runs").exists()


@pytest.mark.ngspice
def test_failed_deck_names_its_log_and_quotes_the_first_error(tmp_path):
    text = ("unknown subcircuit\nvdd vdd 0 1.8\nx1 vdd out nosuch\nr1 out 0 1k\n"
            '.control\nop\necho "jetty-point 0 v=$&v(out)"\n.endc\n.end\n')
    deck = Deck("broken", text, [{}], ["v"])
    cache = Cache(tmp_path / "cache.sqlite")
    with pytest.raises(DeckError) as failure:
        run_decks([deck], cache, tmp_path / "runs", jobs=1, stream=io.StringIO())
    log = tmp_path / "runs" / "w00" / "broken.log"
    message = str(failure.value)
    assert message.startswith(f"{tmp_path / 'runs' / 'w00' / 'broken.sp'}: ngspice exited with 1")
    assert "first error: Error: unknown subckt: x1 vdd out nosuch" in message
    assert message.endswith(f"log in {log}")
    assert "unknown subckt" in log.read_text()
    assert cache.get(deck_key(deck)) is None
