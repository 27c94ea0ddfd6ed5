import math
import re

LINE = re.compile(r"^(\w+) = (\S+)\s*$")


class RecordError(Exception):
    pass


# the named figures of one ngspice run log; a missing, unreadable or non-finite figure is an error
def read_log(path, figures):
    values = {}
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in figures:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise RecordError(f"{path}: unreadable value in '{line}'") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: non-finite value in '{line}'")
        values[match.group(1)] = value
    missing = [name for name in figures if name not in values]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return values


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
