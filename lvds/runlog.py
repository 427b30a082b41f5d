"""Values that a deck printed as 'name = number' in its run.log."""

import re

from .waves import MeasureError


def _found(folder, name):
    text = (folder / "run.log").read_text(errors="replace")
    return re.findall(rf"(?mi)^\s*{name}\s*=\s*(\S+)", text)


def logged(folder, name):
    """The one value of name in run.log."""
    found = _found(folder, name)
    if len(found) != 1:
        raise MeasureError(f"run.log holds {len(found)} values of {name}, and one is needed")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"run.log holds an unreadable value of {name}: {found[0]!r}") from None


def logged_all(folder, name):
    """Every value of name in run.log, at least one."""
    found = _found(folder, name)
    if not found:
        raise MeasureError(f"run.log holds no value of {name}")
    try:
        return [float(value) for value in found]
    except ValueError as error:
        raise MeasureError(f"run.log holds an unreadable value of {name}: {error}") from None
