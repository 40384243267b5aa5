def figures(capsys):
    """The figures that a script printed as 'name = number', by name."""
    result = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            result[name] = float(value)
    return result
