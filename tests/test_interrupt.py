import os
import re
import signal
import sqlite3
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from synthetic import write_calibration

pytestmark = pytest.mark.ngspice

ROOT = Path(__file__).resolve().parent.parent
PROGRESS = re.compile(r"^(?:measure|effort|effort checks): (\d+) of \d+ decks (done|from the cache)$")


def ngspice_in(folder):
    """Process ids of the ngspice runs whose working folder lies under folder."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() != "ngspice":
                continue
            cwd = Path(os.readlink(entry / "cwd"))
        except OSError:
            continue
        if cwd.is_relative_to(folder):
            found.append(int(entry.name))
    return found


def finished(lines):
    return max([int(match.group(1)) for match in map(PROGRESS.match, lines) if match and match.group(2) == "done"],
               default=0)


# a terminal's Ctrl-C and a killed make signal the whole process group, ngspice included
@pytest.mark.parametrize("number, group", [(signal.SIGINT, False), (signal.SIGTERM, False), (signal.SIGINT, True),
                                           (signal.SIGTERM, True)],
                         ids=["SIGINT", "SIGTERM", "SIGINT to the group", "SIGTERM to the group"])
def test_interrupted_measure_ends_every_ngspice_and_keeps_what_finished(tmp_path, jobs, number, group):
    build = tmp_path / "build"
    write_calibration(build)
    command = [sys.executable, "-m", "jetty_effort.cli", "measure", "--cells", "inv_1", "--jobs", str(jobs),
               "--netlists", str(ROOT / "build" / "extracted"), "--build", str(build)]
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True)
    lines = []
    reader = threading.Thread(target=lambda: lines.extend(line.rstrip("\n") for line in process.stderr))
    reader.start()
    try:
        # signal once a deck has finished and ngspice runs on the next ones
        deadline = time.monotonic() + 600
        while not (finished(lines) and ngspice_in(build)):
            assert process.poll() is None, lines
            assert time.monotonic() < deadline, lines
            time.sleep(0.2)
        running = ngspice_in(build)
        if group:
            os.killpg(process.pid, number)
        else:
            process.send_signal(number)

        # the first deck to finish is buf_1's short fanout sweep, while nand2_8's sweep runs several times longer
        # than this bound, so a measure that lets the running decks finish misses it
        try:
            process.wait(timeout=8)
        except subprocess.TimeoutExpired:
            pytest.fail("measure did not stop within 8 s of the signal; its ngspice runs were left to finish")
        reader.join()
        output = process.stdout.read()
    finally:
        if process.poll() is None:
            process.kill()
        for pid in ngspice_in(build):
            os.kill(pid, signal.SIGKILL)

    assert process.returncode == 128 + number
    messages = [line for line in lines if not PROGRESS.match(line)]
    assert len(messages) == 1, lines
    assert messages[0].startswith(f"jetty-effort measure: stopped by {signal.Signals(number).name}")
    assert "Traceback" not in output

    assert running and not ngspice_in(build)
    assert not any(Path(f"/proc/{pid}").exists() and Path(f"/proc/{pid}/comm").read_text().strip() == "ngspice"
                   for pid in running)
    assert not [path for path in (build / "runs").rglob("*.log") if path.stat().st_size == 0]
    assert not list((build / "runs").rglob("*.sp"))

    connection = sqlite3.connect(build / "cache.sqlite")
    assert connection.execute("pragma integrity_check").fetchone() == ("ok",)
    assert connection.execute("select count(*) from deck").fetchone()[0] >= finished(lines) >= 1
    connection.close()
