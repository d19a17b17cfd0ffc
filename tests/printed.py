from meas import wave


def figures(main, args, capsys):
    """A measurement script's main run as from its command line: exit code, the figures it
    printed as 'name = number', and its standard error."""
    try:
        code = wave.run(main, [str(arg) for arg in args])
    except SystemExit as exit:
        code = exit.code
    out, err = capsys.readouterr()
    printed = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            printed[name] = float(value)
    return code, printed, err
