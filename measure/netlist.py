import re
from pathlib import Path

from measure.wrdata import DataError

# node fields after the element name, by the element's first letter
_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "e": 4, "g": 4, "f": 2, "h": 2, "m": 4, "q": 3}


def _lines(path):
    joined = []
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def _element_nodes(fields):
    kind = fields[0][0].lower()
    if kind == "x":
        nodes = [field for field in fields[1:] if "=" not in field and not field.startswith("{")]
        return nodes[:-1]
    count = _NODES.get(kind)
    if count is None:
        return []
    return fields[1:1 + count]


def case_clashes(path):
    """Pairs of node names in one scope of a netlist that differ only in case.

    ngspice folds node names to lower case, so such a pair is one node.
    The top level and each .subckt are scopes of their own; a .control
    section is skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    scopes = {"": set()}
    scope = ""
    control = False
    for line in _lines(path):
        fields = line.split()
        word = fields[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif word == ".subckt":
            if len(fields) < 2:
                raise DataError(f"{path}: .subckt with no name")
            scope = fields[1]
            scopes[scope] = {field for field in fields[2:] if "=" not in field}
        elif word == ".ends":
            scope = ""
        elif not word.startswith("."):
            scopes[scope].update(_element_nodes(fields))
    clashes = []
    for name, nodes in scopes.items():
        folded = {}
        for node in sorted(nodes):
            folded.setdefault(node.lower(), set()).add(node)
        clashes += [(name, tuple(sorted(spellings))) for spellings in folded.values() if len(spellings) > 1]
    return clashes
