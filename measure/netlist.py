"""Devices of a subcircuit found by the nets they touch, in the netlist that a run simulated.

The noise estimate must know which devices sit after a demodulator (their 1/f is not chopped). Their
instance names change when a block is drawn and extracted (the extraction renumbers devices), but their
nets keep the schematic's names, so they are found by the nets on their drain or source.
"""


class NetlistError(ValueError):
    """The netlist has no such subcircuit, or a line of it can't be read."""


def _logical_lines(text):
    """SPICE lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def mos_on_nets(path, cell, nets):
    """Instance names (lower case) of the MOS devices in subcircuit `cell` whose drain or source is on one
    of `nets` (compared without case). A MOS is an X or M line whose fifth node is followed by a model
    named *fet*. Fails when the file or the subcircuit is missing, or when a net touches no device."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"{path}: {error}") from None
    wanted = {net.lower() for net in nets}
    inside, found, touched = False, [], set()
    seen_cell = False
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside, seen_cell = True, True
            continue
        if inside and head == ".ends":
            inside = False
            continue
        if not inside or head[0] not in "xm" or len(words) < 6:
            continue
        model = words[5].lower()
        if "fet" not in model:
            continue
        drain, source = words[1].lower(), words[3].lower()
        hit = wanted & {drain, source}
        if hit:
            found.append(head)
            touched |= hit
    if not seen_cell:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    if touched != wanted:
        raise NetlistError(f"{path}: no MOS of {cell} has its drain or source on {sorted(wanted - touched)}")
    return found
