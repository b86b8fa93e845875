from pathlib import Path


def live():
    """(pid, name, parent, session) of every live process."""
    found = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            text = stat.read_text()
        except OSError:
            continue
        name, fields = text[text.index("(") + 1:text.rindex(")")], text[text.rindex(")") + 2:].split()
        if fields[0] != "Z":
            found.append((int(stat.parent.name), name, int(fields[1]), int(fields[3])))
    return found
