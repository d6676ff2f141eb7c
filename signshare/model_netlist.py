"""Netlists of the model bench's comparison run, cut down from the top level to bank A."""

from pathlib import Path


class NetlistError(ValueError):
    pass


def cards(text):
    """Lines of a SPICE file grouped into cards, each a list of its physical lines."""
    groups = []
    for line in text.splitlines():
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def first_word(card):
    words = card[0].split()
    return words[0].lower() if words else ""


def only(groups, name, path):
    found = [index for index, card in enumerate(groups) if first_word(card) == name]
    if len(found) != 1:
        raise NetlistError(f"{path}: expected one card {name}, found {len(found)}")
    return found[0]


def rename_subckt(groups, old, new, path):
    heads = [card for card in groups
             if first_word(card) == ".subckt" and card[0].split()[1].lower() == old]
    if len(heads) != 1:
        raise NetlistError(f"{path}: expected one .subckt {old}, found {len(heads)}")
    head = heads[0]
    head[0] = head[0].replace(head[0].split()[1], new, 1)
    ends = [index for index, card in enumerate(groups)
            if first_word(card) == ".ends" and card[0].split()[1:2] == [old]]
    if len(ends) != 1:
        raise NetlistError(f"{path}: expected one .ends {old}, found {len(ends)}")
    groups[ends[0]] = [f".ends {new}"]


def retarget(card, old, new, path):
    """Point an instance card at another subcircuit, the last word of the card."""
    words = card[-1].split()
    if not words or words[-1] != old:
        raise NetlistError(f"{path}: instance {card[0].split()[0]} does not end in {old}")
    card[-1] = card[-1][:card[-1].rstrip().rfind(old)] + new


def text_of(groups):
    return "\n".join(line for card in groups for line in card) + "\n"


def drivers_bank_a(text, path="drivers.spice"):
    """The drivers with bank B's slices left out; every other line stays as written."""
    groups = cards(text)
    rename_subckt(groups, "drivers", "drivers_bank_a", path)
    kept = [card for card in groups if not first_word(card).startswith("xslice_b")]
    removed = len(groups) - len(kept)
    if removed != 64:
        raise NetlistError(f"{path}: expected 64 slices of bank B, found {removed}")
    slices_a = sum(first_word(card).startswith("xslice_a") for card in kept)
    if slices_a != 64:
        raise NetlistError(f"{path}: expected 64 slices of bank A, found {slices_a}")
    return text_of(kept)


def correlator_bank_a(text, path="correlator.spice", sequencer=None, comparator=False):
    """The top level with bank B left out and the drivers cut to bank A.

    The includes go too, because the bench takes the bank from signoff's netlist (the
    extraction) and the drivers from drivers_bank_a. With sequencer, a list of source cards,
    those sources drive the sequencer's output nets in place of the d_cosim sequencer.
    Without the comparator, CMP_Q is tied low, since nothing else drives it.
    """
    groups = cards(text)
    rename_subckt(groups, "correlator", "correlator_bank_a", path)
    del groups[only(groups, "xbank_b", path)]
    if not comparator:
        groups[only(groups, "xcomparator", path)] = ["vcmp_q CMP_Q VSS 0"]
    if sequencer is not None:
        groups[only(groups, "xsequencer", path)] = list(sequencer)
    retarget(groups[only(groups, "xdrivers", path)], "drivers", "drivers_bank_a", path)
    only(groups, "xbank_a", path)
    only(groups, "xfollower", path)
    only(groups, "xcomparator" if comparator else "vcmp_q", path)
    groups = [card for card in groups if first_word(card) != ".include"]
    return text_of(groups)


def write_bank_a(root, folder, sequencer=None, comparator=False, name="bank_a.spice"):
    """name in folder, from the project's spice/drivers.spice and spice/correlator.spice."""
    root = Path(root)
    drivers = root / "spice" / "drivers.spice"
    top = root / "spice" / "correlator.spice"
    for path in (drivers, top):
        if not path.is_file():
            raise NetlistError(f"{path} is missing")
    pieces = [drivers_bank_a(drivers.read_text(), str(drivers)),
              correlator_bank_a(top.read_text(), str(top), sequencer, comparator)]
    target = Path(folder) / name
    target.write_text("* bank A of the top level with its drivers, cut by signshare.model_netlist\n"
                      + "".join(pieces))
    return target
