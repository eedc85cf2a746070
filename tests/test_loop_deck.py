import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "netlist/reuref.spice"
DECK = ROOT / "benches/loop.sp"
BREAK = ("xamp", "cbias", "ampout")


def subckt(text, name):
    """(ports, {instance: words}) of one subcircuit, case folded, comments and continuations removed."""
    lines = []
    for line in text.lower().splitlines():
        line = re.split(r"\s(?:;|\$\s)", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} definitions of {name}")
    ports = lines[starts[0]].split()[2:]
    instances = {}
    for line in lines[starts[0] + 1:]:
        if line.startswith(".ends"):
            return ports, instances
        words = line.split()
        if words[0] in instances:
            raise ValueError(f"{words[0]} appears twice in {name}")
        instances[words[0]] = words[1:]
    raise ValueError(f"{name} has no .ends")


def differences(top_text, deck_text):
    """Everything in which the open copy differs from the top, other than the amplifier's cut output."""
    instance, joined, cut = BREAK
    top_ports, top = subckt(top_text, "reuref")
    open_ports, opened = subckt(deck_text, "reuref_open")
    found = []

    if open_ports != top_ports + [cut, joined]:
        found.append(f"ports {open_ports}")
    for name in sorted(set(top) | set(opened)):
        if name not in top or name not in opened:
            found.append(f"{name} in one netlist only")
            continue
        expected = top[name]
        if name == instance:
            if expected.count(joined) != 1 or expected[-2] != joined:
                found.append(f"{instance} does not drive {joined} from its last port")
            expected = expected[:-2] + [cut, expected[-1]]
        if opened[name] != expected:
            found.append(f"{name}: {' '.join(opened[name])}, not {' '.join(expected)}")

    users = [name for name, words in opened.items() if cut in words]
    if users != [instance]:
        found.append(f"{cut} reaches {users}")
    return found


def test_loop_deck_matches_top_but_for_the_break():
    assert differences(TOP.read_text(), DECK.read_text()) == []


def test_probe_sits_across_the_break():
    deck = DECK.read_text().lower()
    assert re.search(r"(?m)^vprobe\s+cbias\s+ampout\s", deck)
    assert re.search(r"(?m)^iprobe\s+0\s+cbias\s", deck)


def edited(deck, instance, old, new):
    """The deck with one word (or, when old is None, the whole line) of one instance changed."""
    lines = deck.lower().splitlines()
    (index,) = [number for number, line in enumerate(lines) if line.split()[:1] == [instance]]
    words = lines[index].split()
    if old is None:
        lines[index] = new
    else:
        assert old in words
        lines[index] = " ".join(new if word == old else word for word in words)
    return "\n".join(lines)


@pytest.mark.parametrize("instance, old, new", [
    ("xsum", "cbias", "ampout"),
    ("xamp", "tapr", "tape"),
    ("xamp", "ampout", "cbias"),
    ("xctat", "nr2", "nr1"),
    ("xmirror", None, ""),
])
def test_changed_copy_is_caught(instance, old, new):
    deck = edited(DECK.read_text(), instance, old, new)
    assert differences(TOP.read_text(), deck) != []


def test_missing_subckt_fails():
    with pytest.raises(ValueError):
        differences(TOP.read_text(), "* empty deck\n")
