import pathlib
import re

import pytest

PROJECT = pathlib.Path(__file__).resolve().parents[1]
NETLISTS = sorted(PROJECT.glob("cells/*.spice")) + sorted(PROJECT.glob("benches/*.sp"))
MULTIPLIER = re.compile(r"\sm=(\{[^}]*\}|[^\s;]+)")
MISMATCH_SHARE = re.compile(r"\smult=(\{[^}]*\}|[^\s;]+)")


def shared_draws(text):
    """Kit devices written as m copies whose mult differs from m, so the copies take one mismatch draw."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not re.match(r"(?i)^x\S*\s", line) or "sky130_fd_pr__" not in line:
            continue
        device = line.split(";")[0]
        copies = MULTIPLIER.search(device)
        share = MISMATCH_SHARE.search(device)
        copies = copies.group(1) if copies else "1"
        share = share.group(1) if share else "1"
        if copies != share:
            found.append((number, line.split()[0]))
    return found


def test_finds_a_fingered_device_without_mult():
    text = ("XT s g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m={w_tail/4} ad=0.58\n"
            "XA a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 mult=4\n"
            "XB a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 mult=2 ; wrong share\n"
            "XC a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 mult=3\n"
            "XD a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 m=1\n"
            "X9 a b c comparator m=2\n")
    assert shared_draws(text) == [(1, "XT"), (3, "XB"), (4, "XC")]


def test_the_netlists_are_there():
    names = {path.name for path in NETLISTS}
    assert {"comparator_core.spice", "trim_bank.spice", "bias.spice"} <= names


@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: path.name)
def test_every_finger_takes_its_own_mismatch_draw(path):
    assert shared_draws(path.read_text()) == []
