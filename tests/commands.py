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
