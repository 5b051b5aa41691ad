"""benches/channel_probed.sp must stay the same circuit as the product's channel top."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PRODUCT = ROOT / "cells" / "julep_therm.spice"
PROBED = ROOT / "benches" / "channel_probed.sp"

# zero-volt ammeters and loop-break sources short their two nodes; the shunt injection is open
SHORTING = {"vsense_ib", "vsense_out", "vloop_v", "vloop_a"}
OPEN = {"iloop"}


class NetlistError(Exception):
    pass


def subcircuit(text, name):
    """Ports and elements of one .subckt, with continuation lines joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    body, ports, inside = [], None, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(words)
    raise NetlistError(f"no complete .subckt {name}")


def elements(body):
    """name: (kind, nodes, rest) for each element line."""
    result = {}
    for words in body:
        name = words[0].lower()
        if name in result:
            raise NetlistError(f"{name} appears twice")
        if name.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise NetlistError(f"{name} has no nodes or no subcircuit")
            result[name] = ("x", plain[:-1], [plain[-1]] + [w for w in words[1:] if "=" in w])
        elif name[0] in "vicr":
            if len(words) < 3:
                raise NetlistError(f"{name} has fewer than two nodes")
            result[name] = (name[0], words[1:3], words[3:])
        else:
            raise NetlistError(f"{name}: element kind {name[0]!r} is not expected in a channel top")
    return result


def collapsed(probed):
    """The probed channel with its sense and injection sources taken out, their nodes merged."""
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for name, (_, nodes, _) in probed.items():
        if name in SHORTING:
            first, second = root(nodes[0]), root(nodes[1])
            if first != second:
                parent[max(first, second)] = min(first, second)
    kept = {}
    for name, (kind, nodes, rest) in probed.items():
        if name in SHORTING or name in OPEN:
            continue
        kept[name] = (kind, [root(node) for node in nodes], rest)
    return kept, root


def differences(product_text, probed_text):
    product_ports, product_body = subcircuit(product_text, "julep_therm")
    probed_ports, probed_body = subcircuit(probed_text, "jt_channel_probed")
    product = elements(product_body)
    probed = elements(probed_body)
    missing = (SHORTING | OPEN) - set(probed)
    found = []
    if missing:
        found.append(f"probe sources missing from the copy: {sorted(missing)}")
    kept, root = collapsed(probed)
    if product_ports != probed_ports:
        found.append(f"ports differ: {product_ports} against {probed_ports}")

    # nets of the copy map one to one onto the product's; ports map onto themselves
    mapping = {root(port): port for port in probed_ports}
    for name in sorted(set(product) | set(kept)):
        if name not in kept:
            found.append(f"{name} is in the product only")
            continue
        if name not in product:
            found.append(f"{name} is in the copy only")
            continue
        kind, nodes, rest = product[name]
        copy_kind, copy_nodes, copy_rest = kept[name]
        if (kind, rest) != (copy_kind, copy_rest):
            found.append(f"{name} differs: {' '.join(rest)} against {' '.join(copy_rest)}")
            continue
        if len(nodes) != len(copy_nodes):
            found.append(f"{name} has {len(nodes)} nodes in the product and {len(copy_nodes)} in the copy")
            continue
        for node, copy_node in zip(nodes, copy_nodes):
            if mapping.setdefault(copy_node, node) != node:
                found.append(f"{name}: copy net {copy_node} stands for both {mapping[copy_node]} and {node}")
    if len(set(mapping.values())) != len(mapping):
        found.append("two nets of the copy stand for one net of the product")
    return found


def test_copy_matches_product():
    assert differences(PRODUCT.read_text(), PROBED.read_text()) == []


def test_moved_node_is_caught():
    text = PROBED.read_text().replace("xtrim vdd vss ib_trim", "xtrim vdd vss ib_amp")
    assert text != PROBED.read_text()
    found = differences(PRODUCT.read_text(), text)
    assert any("xtrim" in line or "stand for" in line for line in found)


def test_extra_instance_is_caught():
    text = PROBED.read_text().replace(".ends", "xspare vdd vss sum jt_spare\n.ends")
    assert any("xspare is in the copy only" in line for line in differences(PRODUCT.read_text(), text))


def test_instance_missing_from_copy_is_caught():
    lines = [line for line in PROBED.read_text().splitlines() if not line.startswith("xfeedback")]
    found = differences(PRODUCT.read_text(), "\n".join(lines))
    assert "xfeedback is in the product only" in found


def test_changed_subcircuit_is_caught():
    text = PROBED.read_text().replace("jt_opamp", "jt_opamp_fast")
    assert any(line.startswith("xamp differs") for line in differences(PRODUCT.read_text(), text))


def test_unclosed_subcircuit_fails():
    text = PROBED.read_text().replace(".ends", "")
    with pytest.raises(NetlistError):
        differences(PRODUCT.read_text(), text)
