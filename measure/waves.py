"""Reading the tables that ngspice's wrdata writes."""

import numpy as np


class WaveError(ValueError):
    pass


def read(path, names=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name.

    The first column is the scale (time or frequency). A missing file, a missing header, a ragged
    or non-numeric line, or a missing requested name raises WaveError.
    """
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}") from None
    if not header or any(_is_number(word) for word in header):
        raise WaveError(f"{path}: no header of vector names (set wr_vecnames)")
    if not rows:
        raise WaveError(f"{path}: no data")
    if any(len(row) != len(header) for row in rows):
        raise WaveError(f"{path}: a line has other than {len(header)} columns (set wr_singlescale)")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise WaveError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: a value is not finite")
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    if names is not None:
        missing = [name for name in names if name.lower() not in columns]
        if missing:
            raise WaveError(f"{path}: no column {', '.join(missing)} (has {', '.join(columns)})")
    return columns


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def printed(text, names):
    """Values of `name = value` lines in an ngspice log, for each wanted name.

    A wanted name that is missing, printed twice or printed with a value that is not a finite number raises WaveError.
    """
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=" or words[0] not in names:
            continue
        if words[0] in found:
            raise WaveError(f"{words[0]} is printed twice")
        try:
            value = float(words[2])
        except ValueError:
            raise WaveError(f"{words[0]} is printed as {words[2]!r}, not a number") from None
        if not np.isfinite(value):
            raise WaveError(f"{words[0]} is printed as {words[2]}")
        found[words[0]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise WaveError(f"no printed value of {', '.join(missing)}")
    return found
