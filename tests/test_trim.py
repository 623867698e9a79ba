"""Tests of the trim's clock count and the switch bench's sizes."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# Clock count of benches/edges.inc

def count_edges(tmp_path, clock, stop, node=None, other="dc 0"):
    """Run edges.inc in place on a pulse source, as signoff includes it, and read its figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = (CASES / "edges_count.sp").read_text()
    deck = deck.replace("CLOCK", clock).replace("OTHER", other).replace("STOP", stop)
    deck = deck.replace("NODE", f"set countnode = {node}" if node else "")
    deck = deck.replace("EDGES", (ROOT / "benches" / "edges.inc").read_text())
    (tmp_path / "edges.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "edges.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.search(r"^counted (\S+) (\S+) (\S+)", done.stdout, re.M)
    assert found, done.stdout
    return int(float(found.group(1))), float(found.group(2)), float(found.group(3))


def test_count_rising_edges_only(tmp_path):
    # Rises at 9.1 + 10 n ns, falls at 11.9 + 10 n ns: six rises and seven falls from 10 to 75 ns
    edges, frequency, first = count_edges(tmp_path, "pulse(0 1.8 9n 0.2n 0.2n 2.6n 10n)", "75n")
    assert edges == 6
    assert first == pytest.approx(19.1e-9, abs=2e-12)
    assert frequency == pytest.approx(100e6, rel=1e-4)


def test_count_two_edges(tmp_path):
    edges, frequency, _ = count_edges(tmp_path, "pulse(0 1.8 15n 0.2n 0.2n 20n 40n)", "80n")
    assert edges == 2
    assert frequency == pytest.approx(25e6, rel=1e-4)


def test_count_the_named_node(tmp_path):
    # The probe trial counts PCLK: the deck names the node, and CLK is left alone
    edges, frequency, _ = count_edges(tmp_path, "dc 0", "80n", node="pclk", other="pulse(0 1.8 9n 0.2n 0.2n 6.4n 13.6n)")
    assert edges == 5
    assert frequency == pytest.approx(1e9 / 13.6, rel=1e-4)


@pytest.mark.parametrize("clock", ["pulse(0 1.8 9n 0.2n 0.2n 20n 50n)", "dc 0"])
def test_fewer_than_two_edges_count_zero(tmp_path, clock):
    edges, frequency, _ = count_edges(tmp_path, clock, "80n")
    assert edges < 2
    assert frequency == 0


# Switch bench against the circuit

def sizes(path, name):
    found = re.search(rf"^{re.escape(name)} .* w=(\S+) l=(\S+)", path.read_text(), re.M)
    assert found, f"{name} not in {path.name}"
    return float(found.group(1)), float(found.group(2))


@pytest.mark.parametrize("level", range(6))
def test_switch_bench_has_the_tree_sizes(level):
    bench = ROOT / "benches" / "switch.sp"
    dac = ROOT / "analog" / "dac.spice"
    assert sizes(bench, f"xn{level}") == sizes(dac, f"xn{level}_0a")
    assert sizes(bench, f"xp{level}") == sizes(dac, f"xp{level}_0a")


def test_switch_bench_has_the_tap_size():
    assert sizes(ROOT / "benches" / "switch.sp", "xtap") == sizes(ROOT / "analog" / "chain.spice", "xs0")
