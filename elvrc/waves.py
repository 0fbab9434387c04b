from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, names, until=None, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by the scale ("time", or "frequency" for AC and noise
    files) and by each name asked for, or by every vector when names is None.
    Names match the header without regard to case, as ngspice lowers them.
    ngspice prints 9 significant digits unless numdgt is set, which repeats
    the time of close steps near a breakpoint, so decks set numdgt=17.
    A complex vector is written as its real and imaginary columns under one
    name, and is returned complex.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]

    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WaveError(f"{path}: cannot read ({error.strerror})") from error

    numbered = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise WaveError(f"{path}: empty file")

    header = numbered[0][1].split()
    if len(header) < 2 or header[0].lower() != scale:
        raise WaveError(f"{path}: header does not start with {scale}: {numbered[0][1].strip()!r}")

    # column lookup
    places = {}
    for index, column in enumerate(header):
        places.setdefault(column.lower(), []).append(index)
    if names is None:
        names = list(dict.fromkeys(name for name in header[1:] if name.lower() != scale))
    columns = {}
    for name in names:
        matches = places.get(name.lower(), [])
        if not matches:
            raise WaveError(f"{path}: no vector {name!r} (header has {', '.join(header[1:])})")
        if scale != "time" and len(matches) == 2 and matches[1] == matches[0] + 1:
            columns[name] = tuple(matches)
        elif len(matches) > 1:
            raise WaveError(f"{path}: vector {name!r} appears {len(matches)} times")
        else:
            columns[name] = matches[0]

    # rows
    rows = []
    for number, line in numbered[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise WaveError(
                f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if not all(np.isfinite(values)):
            raise WaveError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if not rows:
        raise WaveError(f"{path}: header but no data")

    table = np.array(rows)
    time = table[:, 0]
    stalled = np.nonzero(np.diff(time) <= 0)[0]
    if len(stalled):
        row = int(stalled[0]) + 1
        raise WaveError(f"{path}:{numbered[row + 1][0]}: {scale} {time[row]:.12g} does not increase"
                        " (is numdgt=17 set?)")

    # a run that stopped early still writes a well-formed file, so the end
    # time is the only sign of it
    if until is not None and time[-1] < until * (1 - 1e-9):
        raise WaveError(f"{path}: ends at {time[-1]:.9g} s, before {until:.9g} s")

    waves = {scale: time}
    for name, column in columns.items():
        if isinstance(column, tuple):
            waves[name] = table[:, column[0]] + 1j * table[:, column[1]]
        else:
            waves[name] = table[:, column]
    return waves
