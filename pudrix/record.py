import fcntl


def sections(text):
    found, heading = {}, None
    for line in text.splitlines(keepends=True):
        if line.startswith("## "):
            heading = line.strip()
        if heading:
            found[heading] = found.get(heading, "") + line
    return found


def write_section(path, opening, order, section):
    """The page with this section in place of its old one, and the other sections kept in their order."""
    heading = section.split("\n", 1)[0].strip()
    if heading not in order:
        raise ValueError(f"{heading!r} is not a section of {path}")
    with open(path, "a+") as page:
        # several targets may finish at once, so the page is read and written under a lock
        fcntl.flock(page, fcntl.LOCK_EX)
        page.seek(0)
        kept = sections(page.read())
        kept[heading] = section
        parts = [opening.rstrip() + "\n"] + [kept[name].rstrip() + "\n" for name in order if name in kept]
        page.seek(0)
        page.truncate()
        page.write("\n".join(parts))
