import os
import re

ROOT = os.path.join(os.path.dirname(__file__), "..")


def sizes(text, model):
    found = []
    for line in text.splitlines():
        if re.search(rf"\bsky130_fd_pr__{model}\b", line):
            width = re.search(r"\bw=([\d.]+)", line, re.I).group(1)
            length = re.search(r"\bl=([\d.]+)", line, re.I).group(1)
            found.append((float(width), float(length)))
    return found


def test_replica_matches_the_detector():
    detector = open(os.path.join(ROOT, "build", "xschem", "bhisti_pd.spice")).read()
    replica = open(os.path.join(ROOT, "benches", "replica.inc")).read()
    for model in ("res_high_po", "cap_mim_m3_1"):
        drawn = set(sizes(detector, model))
        assert len(drawn) == 1, f"the detector's {model} devices differ in size: {drawn}"
        assert set(sizes(replica, model)) == drawn


def test_replica_draws_no_mismatch():
    replica = open(os.path.join(ROOT, "benches", "replica.inc")).read()
    for line in replica.splitlines():
        if line.startswith("xreplica"):
            assert int(re.search(r"mult=(\d+)", line).group(1)) >= 10000
            assert not re.search(r"\bm=", line)
