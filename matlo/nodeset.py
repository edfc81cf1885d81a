"""Operating-point guess from the last point of a settled transient.

The whole core has false operating points that ngspice's gmin and source stepping can reach, so a
bench first settles the regulator in a transient, then reloads its own circuit with every node
voltage of the last time point as a .nodeset.
"""
import pathlib
import re
import sys


class RawError(ValueError):
    pass


def last_point(text):
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise RawError("not an ascii raw file") from None
    names = [lines[names_at + index].split()[1] for index in range(count)]
    values = [line for line in lines[values_at:] if line.strip()]
    if not values or len(values) % count:
        raise RawError("the raw file ends inside a point")
    point = {}
    for name, line in zip(names, values[-count:]):
        word = line.split()[-1]
        try:
            point[name] = float(word)
        except ValueError:
            raise RawError(f"unreadable value {word!r} of {name}") from None
        if point[name] != point[name]:
            raise RawError(f"{name} is nan")
    return point


def nodesets(point):
    lines = []
    for name, value in point.items():
        if name == "time" or "#" in name or name.startswith("i("):
            continue
        node = name[2:-1] if name.startswith("v(") else name
        lines.append(f".nodeset v({node})={value:.9g}")
    if not any(line.startswith(".nodeset v(vout)=") for line in lines):
        raise RawError("the raw file has no vout")
    return lines


def circuit_only(deck):
    """The deck without its control block, and with its settling sequence switched off."""
    kept, in_control, switched = [], False, False
    for line in deck.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            in_control = True
        elif word.startswith(".endc"):
            in_control = False
        elif not in_control and word != ".end":
            if re.fullmatch(r"\.param\s+settling\s*=\s*1", word):
                line, switched = ".param settling=0", True
            kept.append(line)
    if not switched:
        raise RawError("the deck has no .param settling=1")
    return kept


def initial_conditions(point):
    return [".ic" + line.removeprefix(".nodeset") for line in nodesets(point)]


def main(raw, deck, out, kind="nodeset"):
    """The settled circuit, with the point as .nodeset guesses or, for kind ic, as .ic values."""
    guesses = {"nodeset": nodesets, "ic": initial_conditions}
    if kind not in guesses:
        raise RawError(f"unknown kind {kind!r}, not nodeset or ic")
    lines = circuit_only(pathlib.Path(deck).read_text())
    lines += guesses[kind](last_point(pathlib.Path(raw).read_text())) + [".end", ""]
    pathlib.Path(out).write_text("\n".join(lines))


if __name__ == "__main__":
    try:
        main(*sys.argv[1:5])
    except (RawError, OSError, TypeError) as error:
        sys.exit(f"nodeset: {error}")
