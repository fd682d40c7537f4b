"""SPEF copies with instance pins moved"""

import argparse
import re
import sys
from pathlib import Path

# Resistance between pins that hang on one node of a routed net. It stands for cells placed
# at the old instance, so the wire of the net is kept and the new pins add no wire of their own.
JOIN_OHM = 0.001


class SpefError(ValueError):
    """A SPEF or a list of moves that can't be applied."""


def names(text):
    """Instance and net names of the NAME_MAP, keyed by name."""
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^(?=\*(?!\d))", text, re.M | re.S)
    if not section:
        return {}
    mapped = {}
    for line in section.group(1).splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\*\d+)\s+(\S+)\s*", line)
        if not match:
            raise SpefError(f"can't read NAME_MAP line {line.strip()!r}")
        mapped[match.group(2)] = match.group(1)
    return mapped


def reference(mapped, instance, pin):
    """A pin as the SPEF names it, through the NAME_MAP where the instance is in it."""
    return f"{mapped.get(instance, instance)}:{pin}"


def parse_moves(lines):
    """Moves of the form 'INSTANCE PIN NEW_INSTANCE:NEW_PIN ...', one a line."""
    moves = []
    for line in lines:
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) < 3 or any(field.count(":") != 1 for field in fields[2:]):
            raise SpefError(f"can't read move {line.strip()!r}")
        moves.append((fields[0], fields[1], [tuple(field.split(":")) for field in fields[2:]]))
    return moves


def move(text, moves):
    """Move each instance pin to new pins. The first new pin takes the old node, so every
    resistor and capacitor of the net, coupling included, stays in place; the others hang on
    that node through JOIN_OHM."""
    mapped = names(text)
    for instance, pin, targets in moves:
        old = reference(mapped, instance, pin)
        pattern = re.compile(rf"(?<=\s){re.escape(old)}(?=\s)")
        if not pattern.search(text):
            raise SpefError(f"no pin {instance}:{pin} ({old}) in the SPEF")
        first = reference(mapped, *targets[0])
        text = pattern.sub(first, text)
        if len(targets) > 1:
            text = hang(text, first, [reference(mapped, *target) for target in targets[1:]])
    return text


def hang(text, node, others):
    """Add pins to the D_NET whose CONN section holds node, each joined to node."""
    connection = re.compile(rf"^\*I\s+{re.escape(node)}\s+([IOB])\b.*$", re.M)
    found = connection.search(text)
    if not found:
        raise SpefError(f"no CONN entry for {node}")
    start = text.rfind("*D_NET", 0, found.start())
    end = text.find("*END", found.end())
    if start < 0 or end < 0:
        raise SpefError(f"{node} is not inside a D_NET")
    net = text[start:end]
    resistors = re.search(r"^\*RES\s*$", net, re.M)
    if not resistors:
        raise SpefError(f"the D_NET of {node} has no RES section")
    numbers = [int(number) for number in re.findall(r"^(\d+)\s", net[resistors.end():], re.M)]
    added = [f"*I {other} I" for other in others]
    net = net[:found.end() - start] + "\n" + "\n".join(added) + net[found.end() - start:]
    count = max(numbers, default=0)
    joins = [f"{count + index} {node} {other} {JOIN_OHM}"
             for index, other in enumerate(others, start=1)]
    net = net.rstrip("\n") + "\n" + "\n".join(joins) + "\n"
    return text[:start] + net + text[end:]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibsplitvt.block.spef",
                                     description="Copy a SPEF with instance pins moved.")
    parser.add_argument("spef", type=Path)
    parser.add_argument("moves", type=Path, help="one move a line: INSTANCE PIN NEW:PIN ...")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        text = move(args.spef.read_text(), parse_moves(args.moves.read_text().splitlines()))
    except (OSError, UnicodeDecodeError, SpefError) as error:
        print(f"spef: {error}", file=sys.stderr)
        return 1
    partial = args.output.with_name(args.output.name + ".part")
    partial.write_text(text)
    partial.replace(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
