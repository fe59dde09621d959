import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import temp_sweep  # noqa: E402


def test_deck_keeps_subcircuits_and_sets_the_temperature(tmp_path):
    header = ".option seed=1\n.temp 27\n.param vdd=1.8\n"
    text = temp_sweep.deck(header, "/x/cells.spice", -40)
    assert ".temp -40" in text and ".temp 27" not in text
    assert text.count(".subckt bhisti_clock ") == 1
    assert text.count(".ends bhisti_clock") == 1
    assert text.rstrip().endswith(".end")
    assert sum(1 for line in text.splitlines() if line.strip().lower() == ".end") == 1


def test_header_without_temperature_fails():
    try:
        temp_sweep.deck(".param vdd=1.8\n", "/x/cells.spice", 125)
    except RuntimeError:
        return
    raise AssertionError("a header without .temp was accepted")


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert temp_sweep.main() == 2
