"""Planted faults in a rendered pdbgr_core netlist"""


def position(lines, name):
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] == name:
            return index
    raise ValueError(f"the netlist has no device {name}")


def edit(text, name, change):
    """The text with the words of device `name` replaced by change(words)."""
    lines = text.splitlines()
    index = position(lines, name)
    lines[index] = " ".join(change(lines[index].split()))
    return "\n".join(lines) + "\n"


def move_net(text, name, pin, net):
    """Device `name` with its net number `pin` (1 = first net) moved to `net`."""
    def change(words):
        words[pin] = net
        return words
    return edit(text, name, change)


def set_parameter(text, name, key, value):
    def change(words):
        kept = [word for word in words if not word.lower().startswith(key + "=")]
        return kept + [f"{key}={value}"]
    return edit(text, name, change)


def set_length(text, kit, name, um):
    return set_parameter(text, name, "l", f"{um:g}" if kit == "sky130" else f"{um:g}u")


def swap_gates(text, first, second):
    lines = text.splitlines()
    one, other = lines[position(lines, first)].split(), lines[position(lines, second)].split()
    one[2], other[2] = other[2], one[2]
    lines[position(lines, first)], lines[position(lines, second)] = " ".join(one), " ".join(other)
    return "\n".join(lines) + "\n"


def copy_device(text, name, copy_name, before=False):
    """A second instance of device `name` on the same nets, placed before or after it."""
    lines = text.splitlines()
    index = position(lines, name)
    copy = " ".join([copy_name, *lines[index].split()[1:]])
    lines.insert(index if before else index + 1, copy)
    return "\n".join(lines) + "\n"


def add_line(text, line, after):
    lines = text.splitlines()
    lines.insert(position(lines, after) + 1, line)
    return "\n".join(lines) + "\n"


def drop(text, name):
    lines = text.splitlines()
    del lines[position(lines, name)]
    return "\n".join(lines) + "\n"


def garble(text, kit, name, how):
    """Device `name` made unreadable: a dropped net, a width that is not a number, a split
    parameter, or a length in the other kit's units."""
    def change(words):
        if how == "dropped net":
            return words[:4] + words[5:]
        if how == "width not a number":
            return [word.replace("w=", "w=4O") if word.startswith("w=") else word for word in words]
        if how == "split parameter":
            return [word.replace("l=", "l= ") if word.startswith("l=") else word for word in words]
        if how == "length unit":
            return [("l=5u" if kit == "sky130" else "l=5") if word.startswith("l=") else word for word in words]
        raise ValueError(f"no garbling named {how}")
    return edit(text, name, change)


GARBLINGS = ("dropped net", "width not a number", "split parameter", "length unit")
