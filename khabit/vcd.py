"""Reader for the one-bit signals of a VCD file, as ngspice's eprvcd writes them."""

from pathlib import Path


class VcdError(ValueError):
    pass


def read_changes(path: Path, names: list[str]) -> dict[str, list[tuple[int, str]]]:
    """Value changes of each named one-bit signal, as (time, value) in file order."""
    text = Path(path).read_text()
    ids: dict[str, str] = {}
    header, sep, body = text.partition("$enddefinitions")
    if not sep:
        raise VcdError(f"{path}: no $enddefinitions")

    for line in header.splitlines():
        words = line.split()
        if len(words) >= 5 and words[0] == "$var":
            if words[2] != "1":
                continue
            ids[words[3]] = words[4]

    missing = [name for name in names if name not in ids.values()]
    if missing:
        raise VcdError(f"{path}: no signal {', '.join(missing)}")

    wanted = {code: name for code, name in ids.items() if name in names}
    changes: dict[str, list[tuple[int, str]]] = {name: [] for name in names}
    time = 0
    for line in body.splitlines()[1:]:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            try:
                time = int(line[1:])
            except ValueError as error:
                raise VcdError(f"{path}: bad time line {line!r}") from error
            continue
        value, code = line[0], line[1:]
        if value not in "01xzXZ" or not code:
            raise VcdError(f"{path}: cannot read line {line!r}")
        if code in wanted:
            changes[wanted[code]].append((time, value.lower()))
    return changes
