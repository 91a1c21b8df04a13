#!/usr/bin/env python3
"""Merge parallel MOS fingers of an extracted netlist."""

import argparse
import os
import re
import sys
import tempfile
from decimal import Context, Decimal, InvalidOperation

KIT_MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
TERMINALS = 4
SUMMED = ("w", "ng", "as", "ad", "ps", "pd")

# instance defaults of the four kit MOS subcircuits (sg13g2_mos*_mod.lib)
KIT_DEFAULTS = {
    "m": "1", "mm_ok": "1", "trise": "0", "z1": "0.34e-6", "z2": "0.38e-6",
    "wmin": "0.15e-6", "rfmode": "0", "pre_layout": "1",
}

SCALES = {
    "t": Decimal("1e12"), "g": Decimal("1e9"), "meg": Decimal("1e6"), "k": Decimal("1e3"),
    "m": Decimal("1e-3"), "u": Decimal("1e-6"), "n": Decimal("1e-9"), "p": Decimal("1e-12"),
    "f": Decimal("1e-15"), "a": Decimal("1e-18"),
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
ELEMENT_FIELDS = {"c": 4, "r": 4, "l": 4, "d": 4, "q": 4, "m": 6, "x": 3}
SIGNIFICANT = Context(prec=15)


class NetlistError(Exception):
    def __init__(self, path, line, message):
        where = f"{path}:{line}" if line else str(path)
        super().__init__(f"{where}: {message}")


def parse_number(text):
    """Return (value, suffix) of a SPICE number, or None."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    mantissa, suffix = match.groups()
    try:
        value = Decimal(mantissa)
    except InvalidOperation:
        return None
    suffix = (suffix or "").lower()
    return value * SCALES.get(suffix, Decimal(1)), suffix


def format_number(value, suffix):
    value = SIGNIFICANT.plus(value)
    if suffix:
        return format((value / SCALES[suffix]).normalize(), "f") + suffix
    return format(value.normalize(), "e") if value else "0"


class Element:
    def __init__(self, number, lines):
        self.number = number
        self.lines = lines
        self.comments = []
        self.text = lines[0].rstrip("\n")

    def extend(self, line):
        self.lines.append(line)
        self.text += " " + line.strip()[1:]


class Mos:
    def __init__(self, element, path):
        self.element = element
        self.path = path
        fields = re.sub(r"\s*=\s*", "=", strip_inline_comment(element.text)).split()
        self.name = fields[0]
        positional = []
        self.order = []
        self.params = {}
        for field in fields[1:]:
            if "=" not in field:
                if self.order:
                    self.fail(f"'{field}' follows the parameters")
                positional.append(field)
                continue
            key, value = field.split("=", 1)
            if not key or not value:
                self.fail(f"cannot read parameter '{field}'")
            self.order.append(key.lower())
            self.params[key.lower()] = value
        self.model = positional[-1]
        self.nodes = positional[:-1]
        if len(self.nodes) < TERMINALS:
            self.fail(f"{self.model} needs {TERMINALS} terminals, {self.name} has {len(self.nodes)}")
        if len(self.nodes) > TERMINALS:
            self.fail(f"{self.model} has {TERMINALS} terminals, {self.name} has {len(self.nodes)}")
        self.drain, self.gate, self.source, self.bulk = self.nodes
        for key in ("w", "l"):
            if key not in self.params:
                self.fail(f"{self.name} has no {key}")

        self.values = {}
        for key, value in self.params.items():
            number = parse_number(value)
            if number is None and key in SUMMED + ("l",):
                self.fail(f"cannot read {key}={value} of {self.name}")
            self.values[key] = number
        self.ng = self.number("ng", Decimal(1))
        if self.ng != self.ng.to_integral_value() or self.ng < 1:
            self.fail(f"ng={self.params['ng']} of {self.name} is no whole number of fingers")

    def fail(self, message):
        raise NetlistError(self.path, self.element.number, message)

    def number(self, key, default=None):
        found = self.values.get(key)
        if found is not None:
            return found[0]
        if default is None:
            default = Decimal(KIT_DEFAULTS.get(key, "0"))
        return default

    def key(self, multiplier=False):
        others = []
        for key in sorted(set(self.params) | set(KIT_DEFAULTS)):
            if key in SUMMED:
                continue
            if key in self.params:
                number = self.values[key]
                value = number[0].normalize() if number else self.params[key].lower()
            else:
                value = Decimal(KIT_DEFAULTS[key]).normalize()
            others.append((key, value))
        if multiplier:
            others += [("w", self.number("w").normalize()), ("ng", self.ng)]
        return (self.model.lower(), self.gate, self.bulk, frozenset((self.drain, self.source)),
                tuple(others))

    def junctions(self):
        """Drain and source junctions as the kit's subcircuit would simulate them."""
        if self.number("as") > Decimal("1e-50"):
            return {key: self.number(key) for key in ("as", "ad", "ps", "pd")}

        # Recompute as the kit does when as is not given, with its two finger patterns
        w, ng = self.number("w"), self.ng
        z1, z2 = self.number("z1"), self.number("z2")
        width = max(w / ng, self.number("wmin"))
        if ng % 2:
            area = width * (z1 + (ng - 1) / 2 * z2)
            perimeter = 2 * (width * ((ng - 1) / 2 + 1) + z1 + (ng - 1) / 2 * z2)
            return {"as": area, "ad": area, "ps": perimeter, "pd": perimeter}
        return {
            "as": width * (2 * z1 + max(0, (ng - 2) / 2) * z2),
            "ad": width * z2 / 2 * ng,
            "ps": 2 * (width * (2 + max(ng - 2, 0) / 2) + 2 * z1 + max(ng - 2, 0) / 2 * z2),
            "pd": (width + z2) * ng,
        }


def strip_inline_comment(text):
    return re.split(r"\s\$|;", text, maxsplit=1)[0]


def read_elements(path):
    """Group the file's lines into logical lines, each with its first line number."""
    if not os.path.isfile(path):
        raise NetlistError(path, 0, "no such file")
    with open(path) as netlist:
        lines = netlist.readlines()
    if not any(line.strip() for line in lines):
        raise NetlistError(path, 0, "file is empty")

    elements = []
    last = None
    between = []
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if last is None:
                raise NetlistError(path, number, "continuation line continues nothing")

            # Keep comments inside a continued line with its element, because ngspice
            # joins the continuation across them.
            for comment in between:
                elements.remove(comment)
                last.lines.extend(comment.lines)
                last.comments.extend(comment.lines)
            between = []
            last.extend(line)
            continue
        element = Element(number, [line])
        elements.append(element)
        if stripped and not stripped.startswith("*"):
            last = element
            between = []
        else:
            between.append(element)
    return elements


def check_element(path, element):
    fields = strip_inline_comment(element.text).split()
    letter = fields[0][0].lower()
    if not re.fullmatch(r"[a-z]\S*", fields[0].lower()):
        raise NetlistError(path, element.number, f"cannot read line '{element.text.strip()}'")
    if len(fields) < ELEMENT_FIELDS.get(letter, 3):
        raise NetlistError(path, element.number, f"{fields[0]} has too few fields")
    if letter == "c" and "=" not in fields[3] and parse_number(fields[3]) is None:
        raise NetlistError(path, element.number, f"cannot read the value {fields[3]} of {fields[0]}")
    if letter == "x":
        positional = [field for field in fields[1:] if "=" not in field]
        if len(positional) < 2:
            raise NetlistError(path, element.number, f"{fields[0]} has no nodes or no model")
    return fields


def merged_line(group, multiplier=False):
    first = group[0]
    drain, source = first.drain, first.source
    totals = {key: Decimal(0) for key in ("as", "ad", "ps", "pd")}
    for finger in group:
        junctions = finger.junctions()
        same = finger.drain == drain
        totals["ad"] += junctions["ad" if same else "as"]
        totals["pd"] += junctions["pd" if same else "ps"]
        totals["as"] += junctions["as" if same else "ad"]
        totals["ps"] += junctions["ps" if same else "pd"]

    # Turn the merged device round if its source area came out zero, because the kit
    # would then recompute all four junctions from w and ng.
    if totals["as"] <= Decimal("1e-50"):
        drain, source = source, drain
        totals["as"], totals["ad"] = totals["ad"], totals["as"]
        totals["ps"], totals["pd"] = totals["pd"], totals["ps"]

    # Repeat one finger with m, or sum the widths and fingers into one device
    order = list(first.order)
    if multiplier:
        for key in totals:
            totals[key] /= len(group)
        totals["m"] = first.number("m") * len(group)
        if "m" not in order:
            order.append("m")
    else:
        totals["w"] = sum(finger.number("w") for finger in group)
        totals["ng"] = sum(finger.ng for finger in group)
        if "ng" not in order:
            order.insert(order.index("w") + 1, "ng")
    order += [key for key in ("as", "ad", "ps", "pd") if key not in order]

    # Write the first finger's parameters in their order, with the new values in place
    default_suffix = {"w": "u", "as": "p", "ad": "p", "ps": "u", "pd": "u", "m": ""}
    params = []
    for key in order:
        if key not in totals:
            text = first.params[key]
        elif key in ("ng", "m") and totals[key] == totals[key].to_integral_value():
            text = str(int(totals[key]))
        else:
            found = first.values.get(key)
            suffix = found[1] if found and found[1] else default_suffix[key]
            text = format_number(totals[key], suffix)
        params.append(f"{key}={text}")
    words = [first.name, drain, first.gate, source, first.bulk, first.model] + params
    return " ".join(words) + "\n"


def element_nodes(item):
    """Nodes of a body element, and whether it is a capacitor or a floating-node tie."""
    if isinstance(item, Mos):
        return item.nodes, None
    fields = strip_inline_comment(item.text).split()
    if not fields or fields[0].startswith(("*", ".")):
        return [], None
    letter = fields[0][0].lower()
    if letter in "cr":
        kind = "capacitor" if letter == "c" else "tie" if fields[0].lower().startswith("rfloat") else None
        return fields[1:3], kind
    positional = [field for field in fields[1:] if "=" not in field]
    return positional[:-1] if letter == "x" else positional, None


def floating(body, ports):
    """Nodes that reach nothing but capacitors and signoff's 1e15 ohm ties to ground."""
    touching = {}
    for item in body:
        nodes, kind = element_nodes(item)
        for node in nodes:
            touching.setdefault(node, []).append(kind)
    return {node for node, kinds in touching.items()
            if node not in ports and node != "0" and "capacitor" in kinds
            and all(kind in ("capacitor", "tie") for kind in kinds)}


def merge(path, multiplier=False, drop_floating=False):
    elements = read_elements(path)
    output = []
    counts = {"in": 0, "out": 0, "capacitors": 0, "floating": 0, "dropped": 0}
    opened = None
    closed = False
    body = []
    ports = []

    def write_body():
        # Drop the nodes that connect only through capacitors, such as the bodies of
        # poly resistors that Magic extracts apart from their terminals, with their
        # capacitors and ties.
        if drop_floating:
            loose = floating(body, ports)
            kept = []
            for item in body:
                nodes, kind = element_nodes(item)
                if kind and loose & set(nodes):
                    if kind == "capacitor":
                        counts["dropped"] += 1
                        counts["capacitors"] -= 1
                    continue
                kept.append(item)
            counts["floating"] += len(loose)
            body[:] = kept
        groups = {}
        for item in body:
            if isinstance(item, Mos):
                groups.setdefault(item.key(multiplier), []).append(item)
        for item in body:
            if not isinstance(item, Mos):
                output.extend(item.lines)
                continue
            group = groups[item.key(multiplier)]
            if group[0] is not item:
                continue
            counts["out"] += 1
            if len(group) == 1:
                output.extend(item.element.lines)
                continue
            output.append(merged_line(group, multiplier))
            for finger in group:
                output.extend(finger.element.comments)
        body.clear()

    for element in elements:
        stripped = element.text.strip()
        word = stripped.split()[0].lower() if stripped else ""
        if word == ".subckt":
            if opened:
                raise NetlistError(path, element.number, f".subckt inside .subckt {opened}")
            if len(stripped.split()) < 2:
                raise NetlistError(path, element.number, ".subckt has no name")
            opened = stripped.split()[1]
            ports = [field for field in stripped.split()[2:] if "=" not in field]
            output.extend(element.lines)
            continue
        if word == ".ends":
            if not opened:
                raise NetlistError(path, element.number, ".ends with no .subckt")
            write_body()
            output.extend(element.lines)
            opened = None
            closed = True
            continue

        # Read every element, and keep all but the kit MOS devices as they are
        item = element
        if word and not word.startswith("*") and not word.startswith("."):
            fields = check_element(path, element)
            positional = [field for field in fields[1:] if "=" not in field]
            model = positional[-1].lower() if positional else ""
            letter = word[0]
            if letter == "c" or (letter == "x" and model.startswith("cap_")):
                counts["capacitors"] += 1
            if letter == "x" and model in KIT_MOS:
                counts["in"] += 1
                item = Mos(element, path)
        if opened:
            body.append(item)
            continue
        if isinstance(item, Mos):
            counts["out"] += 1
        output.extend(element.lines)

    if opened:
        end = elements[-1].number + len(elements[-1].lines) - 1
        raise NetlistError(path, end, f"no .ends for .subckt {opened}")
    if not closed:
        raise NetlistError(path, 0, "no .subckt")
    return output, counts


def write_atomic(path, lines):
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".merge_", suffix=".spice")
    try:
        with os.fdopen(handle, "w") as netlist:
            netlist.writelines(lines)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel MOS fingers of an extracted netlist.")
    parser.add_argument("extracted", help="flat netlist from signoff extract")
    parser.add_argument("merged", help="netlist to write")
    parser.add_argument("--drop-floating", action="store_true",
                        help="drop nodes that connect only through capacitors, with their capacitors")
    parser.add_argument("--multiplier", action="store_true",
                        help="write one finger with m instead of summing w and ng")
    options = parser.parse_args(argv)
    try:
        lines, counts = merge(options.extracted, options.multiplier, options.drop_floating)
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    write_atomic(options.merged, lines)
    print(f"merge_fingers: {options.extracted} -> {options.merged}: {counts['in']} MOS devices in, "
          f"{counts['out']} out, {counts['capacitors']} capacitors kept")
    if options.drop_floating:
        print(f"merge_fingers: {counts['floating']} floating nodes dropped with {counts['dropped']} capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
