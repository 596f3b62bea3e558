"""Subcircuit port counts."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"

# ngspice leaves a port unconnected when its name is also a parameter's (vdd) and it is
# the 100th or a later node of an instance inside another subcircuit, so stay below 100.
MOST_PORTS = 99


class NetlistError(ValueError):
    pass


def logical_lines(text, source):
    """Lines with their continuations joined, comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def subcircuit_ports(text, source="netlist"):
    """Ports of every subcircuit defined in a netlist, by name."""
    ports = {}
    open_names = []
    for number, line in logical_lines(text, source):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2 or "=" in words[1]:
                raise NetlistError(f"{source}:{number}: .subckt with no name")
            name = words[1].lower()
            nodes = []
            for word in words[2:]:
                if word.lower() == "params:" or "=" in word:
                    break
                nodes.append(word)
            ports[name] = nodes
            open_names.append(name)
        elif keyword == ".ends":
            if not open_names:
                raise NetlistError(f"{source}:{number}: .ends with no open subcircuit")
            open_names.pop()
    if open_names:
        raise NetlistError(f"{source}: subcircuit {open_names[-1]} has no .ends")
    return ports


def folder_ports(folder):
    """Ports of every subcircuit in a folder of netlists, by file and name."""
    folder = Path(folder)
    if not folder.is_dir():
        raise NetlistError(f"{folder}: no such folder")
    files = sorted(folder.glob("*.spice"))
    if not files:
        raise NetlistError(f"{folder}: no .spice netlists")
    found = {}
    for path in files:
        try:
            text = path.read_text(encoding="utf-8")
        except UnicodeDecodeError as error:
            raise NetlistError(f"{path}: not text ({error.reason})") from error
        for name, nodes in subcircuit_ports(text, path.name).items():
            found[(path.name, name)] = nodes
    if not found:
        raise NetlistError(f"{folder}: no subcircuit defined")
    return found


def too_wide(found):
    return {key: len(nodes) for key, nodes in found.items() if len(nodes) > MOST_PORTS}


def wide_netlist(ports):
    """A subcircuit with this many ports, vdd last, wrapped as in circuits/."""
    names = [f"p{index}" for index in range(ports - 1)] + ["vdd"]
    lines = [".subckt wide"]
    for name in names:
        if len(lines[-1]) + 1 + len(name) > 100:
            lines.append("+")
        lines[-1] += " " + name
    return "* test\n" + "\n".join(lines) + "\nrload vdd 0 1k\n.ends\n"


# known answers
@pytest.mark.parametrize("ports, caught", [(99, False), (100, True), (101, True), (120, True)])
def test_known_port_counts(tmp_path, ports, caught):
    (tmp_path / "wide.spice").write_text(wide_netlist(ports))
    found = folder_ports(tmp_path)
    print(f"{ports} ports written, {len(found[('wide.spice', 'wide')])} read")
    assert len(found[("wide.spice", "wide")]) == ports
    assert bool(too_wide(found)) == caught


def test_parameters_are_not_ports(tmp_path):
    text = ".subckt cell a b\n+ vdd vss params: w=1 l=0.15\nr1 a b 1k\n.ends\n"
    (tmp_path / "cell.spice").write_text(text)
    assert folder_ports(tmp_path)[("cell.spice", "cell")] == ["a", "b", "vdd", "vss"]


# missing and garbled input
def test_missing_folder_fails(tmp_path):
    with pytest.raises(NetlistError):
        folder_ports(tmp_path / "circuits")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(NetlistError):
        folder_ports(tmp_path)


@pytest.mark.parametrize("text", [
    "* no subcircuit\nr1 a b 1k\n",
    ".subckt\nr1 a b 1k\n.ends\n",
    ".subckt open a b\nr1 a b 1k\n",
    "r1 a b 1k\n.ends\n",
    "+ a b\n.subckt late a\n.ends\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    (tmp_path / "garbled.spice").write_text(text)
    with pytest.raises(NetlistError):
        folder_ports(tmp_path)


def test_binary_netlist_fails(tmp_path):
    (tmp_path / "binary.spice").write_bytes(b".subckt x a\n\xff\xfe\x00\n.ends\n")
    with pytest.raises(NetlistError):
        folder_ports(tmp_path)


# project netlists
def test_circuit_port_counts():
    found = folder_ports(CIRCUITS)
    for (file_name, name), nodes in sorted(found.items()):
        print(f"{file_name} {name}: {len(nodes)} ports")
    assert not too_wide(found), f"more than {MOST_PORTS} ports: {too_wide(found)}"
