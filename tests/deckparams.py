"""Parameter readers shared by the deck tests."""

import re


def include_params(text):
    """name -> value text of every .param line."""
    out = {}
    for ln in text.splitlines():
        if ln.lower().startswith(".param"):
            out.update(item.split("=", 1) for item in ln.split()[1:])
    return out


def brace_names(deck):
    """Every parameter a deck takes in its {} expressions."""
    names = set()
    for expr in re.findall(r"\{([^}]*)\}", deck):
        names |= set(re.findall(r"(?<![\w.])[A-Za-z_]\w*", expr))
    return names
