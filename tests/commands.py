import numpy as np


def run_command(main, capsys, argv):
    status = main([str(argument) for argument in argv])
    captured = capsys.readouterr()
    assert status == 0, captured.err
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def failed_command(main, capsys, argv, prefix):
    status = main([str(argument) for argument in argv])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert captured.err.startswith(prefix)
    return captured.err


def write_wave(path, columns, digits=8):
    names = list(columns)
    header = " " + "".join(f"{name:<16}" for name in names)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, fmt=f"% .{digits}e", delimiter=" ", header=header, comments="")
    return path
