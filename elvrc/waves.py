from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, names, until=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by "time" and by each name asked for.
    Names match the header without regard to case, as ngspice lowers them.
    ngspice prints 9 significant digits unless numdgt is set, which repeats
    the time of close steps near a breakpoint, so decks set numdgt=17.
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
    if len(header) < 2 or header[0].lower() != "time":
        raise WaveError(f"{path}: header does not start with time: {numbered[0][1].strip()!r}")

    # column lookup
    lowered = [name.lower() for name in header]
    columns = {}
    for name in names:
        matches = [index for index, column in enumerate(lowered) if column == name.lower()]
        if not matches:
            raise WaveError(f"{path}: no vector {name!r} (header has {', '.join(header[1:])})")
        if len(matches) > 1:
            raise WaveError(f"{path}: vector {name!r} appears {len(matches)} times")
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
        raise WaveError(f"{path}:{numbered[row + 1][0]}: time {time[row]:.12g} does not increase"
                        " (is numdgt=17 set?)")

    # a run that stopped early still writes a well-formed file, so the end
    # time is the only sign of it
    if until is not None and time[-1] < until * (1 - 1e-9):
        raise WaveError(f"{path}: ends at {time[-1]:.9g} s, before {until:.9g} s")

    waves = {"time": time}
    for name, column in columns.items():
        waves[name] = table[:, column]
    return waves
