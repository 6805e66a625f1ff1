"""Reading SPICE netlists: the one place that splits a netlist into its statements."""


def statements(text, where="netlist"):
    """[(line number, statement)] of a SPICE text: '+' continuation lines
    joined to the statement they continue, blank and '*' comment lines
    dropped.  A continuation with nothing to continue raises ValueError."""
    out = []
    for no, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise ValueError(f"{where}:{no}: continuation without a statement: {raw!r}")
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:].strip())
        else:
            out.append((no, s))
    return out
