# ------------------------------------------------------------------
# raw.py  Traces from ngspice raw files
# ------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
from spicelib import RawRead

SWEEPS = ("time", "frequency")
DATA_MARKER = re.compile(rb"^(Binary|Values):\r?\n", re.MULTILINE)
HEADER_FIELD = re.compile(r"^([A-Za-z. ]+):[ \t]*(.*?)\s*$", re.MULTILINE)


class RawFileError(RuntimeError):
    pass


def read_traces(path, names, plot=None, sweep=True):
    """Named traces of one plot of an ngspice raw file, sweep first."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    if path.stat().st_size == 0:
        raise RawFileError(f"{path}: raw file is empty")

    _check_layout(path)

    # spicelib raises many kinds of exception on a damaged header
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
    except Exception as error:
        raise RawFileError(f"{path}: unreadable raw file ({type(error).__name__}: {error})") from error

    data = _select_plot(path, raw, plot)
    available = data.get_trace_names()
    lowered = {name.lower(): name for name in available}
    axis = next((lowered[name] for name in SWEEPS if name in lowered), None)
    if axis is None and sweep:
        raise RawFileError(f"{path}: plot '{data.get_plot_name()}' has no time or frequency sweep")

    names = list(names)
    if not names and axis is None:
        raise RawFileError(f"{path}: no trace requested")
    wanted = list(dict.fromkeys(([axis] if axis else []) + names))
    traces = {}
    for name in wanted:
        if name.lower() not in lowered:
            raise RawFileError(f"{path}: trace '{name}' not found; the file holds {', '.join(available)}")

        # a truncated binary file opens cleanly and fails only here
        try:
            wave = np.asarray(data.get_trace(name).get_wave(0))
        except Exception as error:
            raise RawFileError(f"{path}: trace '{name}' unreadable ({type(error).__name__}: {error})") from error

        # ngspice stores frequency as complex, and -r files leave junk in its imaginary part
        if np.iscomplexobj(wave) and axis and name.lower() == axis.lower():
            wave = wave.real
        if wave.size == 0:
            raise RawFileError(f"{path}: trace '{name}' is empty")
        if not np.all(np.isfinite(wave)):
            raise RawFileError(f"{path}: trace '{name}' holds NaN or infinite values")
        traces[name] = wave

    if axis is not None:
        steps = np.diff(traces[axis])
        if np.any(steps < 0) or (axis == lowered.get("frequency") and np.any(steps == 0)):
            raise RawFileError(f"{path}: sweep '{axis}' is not monotonic")
    if len({wave.size for wave in traces.values()}) > 1:
        raise RawFileError(f"{path}: traces differ in length")
    return traces


def _select_plot(path, raw, plot):
    plots = raw.plots
    if not plots:
        raise RawFileError(f"{path}: raw file holds no plot")
    if plot is None:
        return plots[0]
    for data in plots:
        if data.get_plot_name().lower() == plot.lower():
            return data
    names = ", ".join(data.get_plot_name() for data in plots)
    raise RawFileError(f"{path}: no plot named '{plot}'; the file holds {names}")


def _check_layout(path):
    """Walk the plot headers and match declared sizes to the file size."""
    content = path.read_bytes()
    position = 0
    while position < len(content):
        marker = DATA_MARKER.search(content, position)
        if marker is None:
            raise RawFileError(f"{path}: garbled header, no Binary: or Values: line after byte {position}")
        header = content[position:marker.start()].decode("latin-1")
        fields = dict(HEADER_FIELD.findall(header))
        try:
            variables = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError):
            raise RawFileError(f"{path}: garbled header, no valid variable or point count") from None
        if variables < 1 or points < 0 or "Plotname" not in fields or "Flags" not in fields:
            raise RawFileError(f"{path}: garbled header near byte {position}")

        # ascii data is length-checked by spicelib itself
        if marker.group(1) == b"Values":
            return

        width = 16 if "complex" in fields["Flags"].split() else 8
        position = marker.end() + variables * points * width
        if position > len(content):
            raise RawFileError(f"{path}: truncated, {position - len(content)} bytes of data missing")
