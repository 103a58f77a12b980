"""Synthetic waveforms and wrdata files for the tests."""


def pwl(times, corners):
    """Piecewise-linear waveform through (time, value) corners, held flat outside them."""
    values = []
    for time in times:
        if time <= corners[0][0]:
            values.append(corners[0][1])
            continue
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t0 <= time <= t1:
                values.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0))
                break
        else:
            values.append(corners[-1][1])
    return values


def grid(stop, step):
    return [index * step for index in range(round(stop / step) + 1)]


def write_wrdata(path, columns):
    """Write columns as ngspice does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(*columns.values()):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path
