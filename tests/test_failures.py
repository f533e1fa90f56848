import io
import os
import random
import shutil
from pathlib import Path

import pytest

from jetty_effort import cli
from jetty_effort.spice import Cache, CacheError, Deck, DeckError, deck_key, run_decks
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


ROWS = {f"{index:064x}": [{"tau": 12e-12 * index, "p_inv": 2.0 + index}] * 40 for index in range(8)}
REMEDY = "remove it or move it aside, and the next run starts a new one and simulates every deck again"


def write_cache(path):
    cache = Cache(path)
    for key, results in ROWS.items():
        cache.put(key, results)
    cache.close()
    return path.stat().st_size


def cut_in_half(path, size):
    os.truncate(path, size // 2)


def zero_second_half(path, size):
    with open(path, "r+b") as file:
        file.seek(size // 2)
        file.write(bytes(size - size // 2))


def overwrite_with_random_bytes(path, size):
    path.write_bytes(random.Random(7).randbytes(size))


def overwrite_with_text(path, size):
    path.write_text("temp (C) tau (ps) p_inv\n27 12.0 2.0\n" * (size // 36))


@pytest.mark.parametrize("damage", [cut_in_half, zero_second_half, overwrite_with_random_bytes, overwrite_with_text])
def test_damaged_cache_is_named_at_open(tmp_path, damage):
    path = tmp_path / "cache.sqlite"
    damage(path, write_cache(path))
    with pytest.raises(CacheError) as failure:
        Cache(path)
    assert str(failure.value).startswith(f"{path} is not a readable ngspice cache (")
    assert str(failure.value).endswith(REMEDY)


def test_sound_cache_opens_with_its_rows(tmp_path):
    path = tmp_path / "cache.sqlite"
    write_cache(path)
    cache = Cache(path)
    assert {key: cache.get(key) for key in ROWS} == ROWS
    assert cache.get("0" * 63 + "f") is None
    cache.close()


def test_cache_overwritten_while_open_is_named(tmp_path):
    path = tmp_path / "cache.sqlite"
    size = write_cache(path)
    cache = Cache(path)
    overwrite_with_text(path, size)
    key = next(iter(ROWS))
    for attempt in (lambda: cache.get(key), lambda: cache.put(key, ROWS[key])):
        with pytest.raises(CacheError, match="is not a readable ngspice cache"):
            attempt()
    cache.close()


def test_damaged_cache_is_named_by_calibrate(tmp_path, capsys):
    build = tmp_path / "build"
    build.mkdir()
    path = build / "cache.sqlite"
    cut_in_half(path, write_cache(path))
    assert cli.main(["calibrate", "--temps", "27", "--build", str(build)]) == 1
    error = capsys.readouterr().err
    assert f"{path} is not a readable ngspice cache" in error
    assert REMEDY in error
    assert len(error.splitlines()) == 1
    assert not (build / "runs").exists()
