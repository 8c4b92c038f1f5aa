import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# SPICE names are case-blind: two spellings of one name in a scope are one node
NETLISTS = sorted([*ROOT.glob("netlist/*.spice"), *ROOT.glob("benches/*.spice")])

# nodes, and the values or names that must follow them, by element letter; x, n and a list nodes
# up to their last word
NODE_COUNTS = {**dict.fromkeys("rcld", (2, 1)), **dict.fromkeys("vib", (2, 0)), **dict.fromkeys("fhw", (2, 2)),
               "j": (3, 1), **dict.fromkeys("emgs", (4, 1)), "t": (4, 0)}


def cards(path):
    """(line number, words) of each card outside comments, continuations joined. A file that ends
    in .end is a deck, whose first line is its title."""
    lines = path.read_text().splitlines()
    if any(line.strip().lower() == ".end" for line in lines):
        lines[0] = ""
    joined = []
    for number, line in enumerate(lines, start=1):
        # $ starts a comment only as a word of its own, so $ROOT stays
        text = re.split(r";|\s\$(?=\s|$)", line)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise ValueError(f"{path}:{number}: continuation with no card before it")
            joined[-1][1] += " " + text[1:]
        else:
            joined.append([number, text])
    result = []
    for number, text in joined:
        text = re.sub(r"'[^']*'", "{}", text)
        while re.search(r"\{[^{}]*[^{}\s]", text):
            text = re.sub(r"\{[^{}]*\}", "{}", text)
        result.append((number, re.sub(r"\s*=\s*", "=", text).split()))
    return result


def element_nodes(words, where):
    name = words[0].lower()
    positional = [word for word in words[1:] if "=" not in word]
    if "params:" in (word.lower() for word in positional):
        positional = positional[:[word.lower() for word in positional].index("params:")]
    letter = name[0]
    if letter in "xna":
        if letter == "a":
            positional = [word.strip("[]~") for word in positional if not word.startswith("%")]
            positional = [word for word in positional if word]
        if len(positional) < 2:
            raise ValueError(f"{where}: {words[0]} names no node and subcircuit or model")
        return positional[:-1]
    if letter == "k":
        return []
    keywords = [word.split("=")[0].lower() for word in words[1:] if "=" in word]
    if letter == "q":
        count, after = (4 if len(positional) >= 5 and not re.match(r"[\d.+-]", positional[4]) else 3), 1
    elif letter in "eg" and len(positional) >= 3 and positional[2].lower().startswith("poly("):
        count, after = 2 + 2 * int(re.match(r"poly\((\d+)\)", positional[2].lower()).group(1)), 1
    elif letter in "eg" and {"value", "vol", "cur"} & set(keywords):
        count, after = 2, 0
    elif letter in NODE_COUNTS:
        count, after = NODE_COUNTS[letter]
        if letter in "rcl" and {letter, "value"} & set(keywords):
            after = 0
    else:
        raise ValueError(f"{where}: unknown element {words[0]}")
    if len(positional) < count + after:
        raise ValueError(f"{where}: {words[0]} has too few nodes for its {count} and {after} more words")
    return positional[:count]


def include_path(argument, path, where):
    argument = argument.strip("\"'").replace("${ROOT}", str(ROOT)).replace("$ROOT", str(ROOT))
    for candidate in (Path(argument), ROOT / argument, path.parent / argument):
        if candidate.is_file():
            return candidate.resolve()
    raise ValueError(f"{where}: included file {argument} not found")


def node_names(path, scopes=None, stack=None, seen=None):
    """Node names by scope: each subcircuit, and the top level of the deck with its includes."""
    path = Path(path).resolve()
    scopes = {} if scopes is None else scopes
    stack = [f"top level of {path.name}"] if stack is None else stack
    seen = set() if seen is None else seen
    seen.add(path)
    depth = len(stack)
    control = None
    for number, words in cards(path):
        where = f"{path.name}:{number}"
        keyword = words[0].lower()
        if control:
            if keyword == ".endc":
                control = None
            continue
        if keyword == ".control":
            control = where
        elif keyword == ".endc":
            raise ValueError(f"{where}: .endc with no .control")
        elif keyword == ".subckt":
            if len(words) < 2:
                raise ValueError(f"{where}: .subckt with no name")
            stack.append(f"subcircuit {words[1]}")
            scopes.setdefault(stack[-1], set()).update(word for word in words[2:] if "=" not in word
                                                       and word.lower() != "params:")
        elif keyword == ".ends":
            if len(stack) == depth:
                raise ValueError(f"{where}: .ends with no .subckt")
            stack.pop()
        elif keyword == ".end":
            break
        elif keyword in (".include", ".inc"):
            included = include_path(" ".join(words[1:]), path, where)
            if included not in seen:
                node_names(included, scopes, stack, seen)
        elif keyword in (".ic", ".nodeset"):
            scopes.setdefault(stack[-1], set()).update(re.findall(r"v\(([^()]+)\)", " ".join(words), re.I))
        elif not keyword.startswith("."):
            scopes.setdefault(stack[-1], set()).update(element_nodes(words, where))
    if control:
        raise ValueError(f"{control}: .control with no .endc")
    if len(stack) != depth:
        raise ValueError(f"{path.name}: {stack[-1]} has no .ends")
    return scopes


def case_clashes(scopes):
    """Each scope's groups of names that differ only in case."""
    clashes = []
    for scope, names in sorted(scopes.items()):
        spellings = {}
        for name in names:
            spellings.setdefault(name.lower(), set()).add(name)
        clashes += [(scope, sorted(group)) for group in spellings.values() if len(group) > 1]
    return clashes


@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: f"{path.parent.name}/{path.name}")
def test_no_two_node_names_differ_only_in_case(path):
    assert case_clashes(node_names(path)) == []


def test_the_tree_has_netlists_and_benches():
    assert {path.parent.name for path in NETLISTS} == {"netlist", "benches"}
    assert len(NETLISTS) > 30


def test_the_clock_generator_with_the_pin_latch_is_flagged():
    clashes = case_clashes(node_names(CASES / "clock_gen_ref_latch.spice"))
    assert clashes == [("subcircuit clock_gen", ["REF", "ref"])]


def test_a_small_deck_gives_its_nodes(tmp_path):
    deck = tmp_path / "small.spice"
    deck.write_text("small deck, title line names Title and title\n"
                    ".subckt cell In OUT VSS params: gain=2\n"
                    "* a comment names in and out\n"
                    "m1 out In VSS VSS nmos w=1 l = 0.15 $ Out in a comment\n"
                    "r1 OUT\n"
                    "+ mid {2*gain} ; MID in a comment\n"
                    "c1 mid VSS 1p\n"
                    ".ends cell\n"
                    "vsupply supply 0 pulse(0 1.8 1n 1n 1n {5 * period} 10u)\n"
                    "x1 source Load 0 cell gain=3\n"
                    "e1 sense 0 source 0 2\n"
                    "b1 Load 0 v = v(supply) * 2\n"
                    ".control\nlet ref = v(REF)\n.endc\n"
                    ".end\n")
    scopes = node_names(deck)
    assert scopes == {"subcircuit cell": {"In", "OUT", "VSS", "out", "mid"},
                      f"top level of {deck.name}": {"supply", "0", "source", "Load", "sense"}}
    assert case_clashes(scopes) == [("subcircuit cell", ["OUT", "out"])]


def test_a_clean_deck_passes(tmp_path):
    deck = tmp_path / "clean.spice"
    deck.write_text("clean deck\n.subckt ref REF out\nr1 REF out 1k\n.ends ref\nx1 ref_in out ref\n.end\n")
    assert case_clashes(node_names(deck)) == []


@pytest.mark.parametrize("text, message", [
    (".subckt cell a b\nr1 a b 1k\n", "no .ends"),
    ("r1 a b 1k\n.ends\n", ".ends with no .subckt"),
    ("+ a b\nr1 a b 1k\n", "continuation"),
    (".control\ntran 1n 1u\n", ".endc"),
    ("r1 a 1k\n", "nodes"),
    ("m1 d g s nmos\n", "nodes"),
    ("p1 a b model\n", "unknown element"),
    ("x1 cell\n", "names no node"),
    (".include missing.spice\n", "not found"),
])
def test_a_garbled_netlist_fails(tmp_path, text, message):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(text)
    with pytest.raises(ValueError, match=message):
        node_names(netlist)
