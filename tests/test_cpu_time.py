"""CPU time that the benches print."""

import subprocess
import sys

from lugvane import spice


def test_child_cpu_time_is_counted():
    before = spice.cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.4\n"
                    "while time.process_time() < end: pass"], check=True)
    spent = spice.cpu_seconds() - before
    assert 0.35 < spent < 0.8


def test_printed_in_minutes(capsys):
    spice.print_cpu()
    line = capsys.readouterr().out.strip()
    name, value = line.split(" = ")
    assert name == "cpu_minutes"
    assert 0 <= float(value) < spice.cpu_seconds() / 60 + 0.01
