"""A bench deck read as one text: nyameas.agree and nyameas.model_params put the corner's header and netlist in
front of it and run it in a folder of their own, away from benches/.

read_deck(path) returns the file's text with every .include read in (a relative path counts from the including
file's folder, as ngspice and signoff read it) and $ROOT set to the project's root. A missing file or an include
loop raises DeckError.
"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class DeckError(RuntimeError):
    """A deck or one of its includes can't be read."""


def read_deck(path, root=ROOT, _seen=()):
    """The deck's text with its includes read in and $ROOT set (see the module's text)."""
    path = Path(path)
    if path in _seen:
        raise DeckError(f"{path} includes itself")
    if not path.is_file():
        raise DeckError(f"no such deck file: {path}")
    out = []
    for line in path.read_text().splitlines():
        line = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), line)
        m = re.match(r"""\s*\.inc(?:lude)?\s+['"]?([^'"\s]+)""", line, re.I)
        if m:
            inc = Path(m[1]) if Path(m[1]).is_absolute() else path.parent / m[1]
            out.append(f"* ---- {inc}")
            out.extend(read_deck(inc, root, (*_seen, path)).splitlines())
        else:
            out.append(line)
    return "\n".join(out) + "\n"
