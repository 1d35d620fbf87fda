import numpy as np


def load(path, columns, tool):
    # every column a finite number, the first one (time or frequency) rising
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"{tool}: cannot read {path}: {error}")
    if data.shape[0] < 2 or data.shape[1] < columns:
        raise SystemExit(f"{tool}: {path} needs {columns} columns of numbers")
    data = data[:, :columns]
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise SystemExit(f"{tool}: {path} has a first column that does not rise, or a value that is not finite")
    return data.T
