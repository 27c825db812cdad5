# ---------------------------------------------------------------------------
# figures.py -- figures printed by a bench script, for the tests
# ---------------------------------------------------------------------------


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, value = line.split("=")
        result[name.strip()] = float(value)
    return result
