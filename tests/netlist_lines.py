import re


def device_lines(path, names):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in names:
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            found[words[0].lower()] = {key.lower(): value for key, value in parameters.items()}
    return found


def micron(value):
    match = re.fullmatch(r"([0-9.]+)u", value)
    assert match, f"{value} is not written in microns"
    return float(match.group(1))
