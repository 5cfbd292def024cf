import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PROBES = {"vga": ("ga", "ca"), "vgb": ("gb", "cb")}


def subcircuit(path, name):
    """Element lines of one .subckt, without comments, continuations joined and names in lower case."""
    text = path.read_text().replace("\n+", " ")
    found = re.search(rf"(?ims)^\.subckt {name}\b[^\n]*\n(.*?)^\.ends", text)
    if not found:
        raise AssertionError(f"{path}: no subcircuit {name}")
    lines = []
    for line in found[1].splitlines():
        line = line.split(";")[0].strip().lower()
        if line and not line.startswith("*"):
            lines.append(line.split())
    return lines


def without_probes(lines):
    """The probed top level with its 0 V probes shorted and its 0 A probes removed."""
    renamed = {}
    for words in lines:
        if words[0] in PROBES:
            assert words[1:3] == list(PROBES[words[0]]) and words[3:] == ["dc", "0", "ac", "0"], words
            renamed[words[1]] = words[2]
    kept = []
    for words in lines:
        if words[0] in PROBES:
            continue
        if words[0] in ("iga", "igb"):
            assert words[3:] == ["dc", "0", "ac", "0"], words
            continue
        kept.append([renamed.get(word, word) for word in words])
    return kept


def test_loop_top_level_equals_the_ip_but_for_its_probes():
    delivered = subcircuit(ROOT / "ip" / "tia.spice", "tia")
    probed = subcircuit(ROOT / "benches" / "probed.spice", "tia_probed")
    assert sorted(without_probes(probed)) == sorted(delivered)


def test_ip_holds_no_ideal_source():
    for words in subcircuit(ROOT / "ip" / "tia.spice", "tia"):
        assert words[0][0] not in "vieghbf", words


def test_a_changed_instance_is_seen(tmp_path):
    text = (ROOT / "benches" / "probed.spice").read_text().replace("xlowpass sense OUT", "xlowpass oa OUT")
    (tmp_path / "probed.spice").write_text(text)
    delivered = subcircuit(ROOT / "ip" / "tia.spice", "tia")
    assert sorted(without_probes(subcircuit(tmp_path / "probed.spice", "tia_probed"))) != sorted(delivered)


def test_a_missing_subcircuit_fails(tmp_path):
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(AssertionError):
        subcircuit(tmp_path / "empty.spice", "tia_probed")
