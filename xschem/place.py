#!/usr/bin/env python3
"""Place a leaf cell schematic and its symbol from a placement list."""

import math
import os
import re
import sys

KIT = "ihp-sg13g2"
KIT_LIBRARIES = ("sg13g2_pr", "sg13g2_stdcells")
PROJECT_DIR = os.path.dirname(os.path.abspath(__file__))
XSCHEM_VERSION = "v {xschem version=3.4.7 file_version=1.2}"

GRID = 10
ROW_GAP = 60
COLUMN_GAP = 80
PORT_PITCH = 40
LABEL_SIZE = 0.33
NOTE_SIZE = 0.3

PORT_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym",
                "inout": "devices/iopin.sym"}
LABEL_ORIENTATION = {"left": "0 0", "right": "0 1", "top": "1 0",
                     "bottom": "3 0"}

SYMBOL_DEFAULTS = {
    # The kit's HBT subcircuits default to selft=1, whose thermal node
    # stalls the operating point at zero current and in the cold.
    "npn13G2": {"selft": "0"},
    "npn13G2l": {"selft": "0"},
    "npn13G2v": {"selft": "0"},
    # The kit's resistor body net sub! would float inside every cell and
    # leave the operating point singular.
    "rppd": {"body": "VSS"},
    "rsil": {"body": "VSS"},
    "rhigh": {"body": "VSS"},
}

# The kit's MOS subcircuits derive the junction geometry from w and ng.
MOS_JUNCTION_PARAMS = ("as", "ad", "ps", "pd")

NAME_RE = re.compile(r"([A-Za-z_][\w.]*?)(?:\[(\d+)(?::(\d+))?\])?")
PLAIN_VALUE_RE = re.compile(r'[^\s"\\{}]+')


class ListError(Exception):
    pass


# xschem file syntax

def scan_records(text):
    """Split an xschem file into records of a tag, words and blocks."""
    records = []
    position = 0
    length = len(text)
    while position < length:
        if text[position].isspace():
            position += 1
            continue
        tag = text[position]
        position += 1
        words, blocks = [], []
        while position < length and text[position] != "\n":
            char = text[position]
            if char.isspace():
                position += 1
            elif char == "{":
                depth = 1
                position += 1
                block = []
                while position < length:
                    char = text[position]
                    if char == "\\" and position + 1 < length:
                        block.append(text[position + 1])
                        position += 2
                        continue
                    position += 1
                    if char == "{":
                        depth += 1
                    elif char == "}":
                        depth -= 1
                        if not depth:
                            break
                    block.append(char)
                blocks.append("".join(block))
            else:
                start = position
                while position < length and not text[position].isspace():
                    position += 1
                words.append(text[start:position])
        records.append((tag, words, blocks))
    return records


def scan_props(props):
    """Return the key=value pairs of an attribute string, unquoted."""
    found = {}
    position = 0
    length = len(props)
    while position < length:
        while position < length and props[position].isspace():
            position += 1
        start = position
        while position < length and not props[position].isspace() \
                and props[position] != "=":
            position += 1
        key = props[start:position]
        if position >= length or props[position] != "=":
            continue
        position += 1
        value = []
        quoted = position < length and props[position] == '"'
        if quoted:
            position += 1
        while position < length:
            char = props[position]
            if char == "\\" and position + 1 < length:
                following = props[position + 1]
                if following in '\\"':
                    value.append(following)
                else:
                    value.append(char + following)
                position += 2
                continue
            position += 1
            if quoted and char == '"':
                break
            if not quoted and char.isspace():
                break
            value.append(char)
        if key:
            found[key] = "".join(value)
    return found


def quote(value):
    if PLAIN_VALUE_RE.fullmatch(value):
        return value
    return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'


def escape(text):
    return re.sub(r"([\\{}])", r"\\\1", text)


# symbols

class Symbol:
    def __init__(self, name, reference, path):
        self.name = name
        self.reference = reference
        self.pins = {}
        self.texts = []
        props = {}
        xs, ys = [], []
        with open(path) as handle:
            records = scan_records(handle.read())
        for tag, words, blocks in records:
            numbers = []
            for word in words:
                try:
                    numbers.append(float(word))
                except ValueError:
                    break
            if tag == "K" and blocks:
                props = scan_props(blocks[0])
            elif tag in "BL" and len(numbers) >= 5:
                x1, y1, x2, y2 = numbers[1:5]
                xs += [x1, x2]
                ys += [y1, y2]
                if tag == "B" and words[0] == "5" and blocks:
                    pin = scan_props(blocks[-1]).get("name", "")
                    self.pins[pin] = ((x1 + x2) / 2, (y1 + y2) / 2)
            elif tag == "A" and len(numbers) >= 6:
                x, y, radius, start, sweep = numbers[1:6]
                for step in range(37):
                    angle = math.radians(start + sweep * step / 36)
                    xs.append(x + radius * math.cos(angle))
                    ys.append(y - radius * math.sin(angle))
            elif tag == "P" and len(numbers) >= 2:
                xs += numbers[2::2]
                ys += numbers[3::2]
            elif tag == "T" and len(numbers) >= 5 and blocks:
                x, y, rotation, flip, size = numbers[:5]
                self.texts.append((blocks[0], x, y, int(rotation) % 4,
                                   int(flip), size))
        if not xs:
            xs, ys = [0.0], [0.0]
        self.box = (min(xs), min(ys), max(xs), max(ys))
        self.type = props.get("type", "")
        self.format = props.get("format", "")
        self.defaults = scan_props(props.get("template", ""))
        self.defaults.pop("name", None)

    def side(self, point):
        x, y = point
        x1, y1, x2, y2 = self.box
        if y <= y1 + 5:
            return "top"
        if y >= y2 - 5:
            return "bottom"
        if x <= x1 + 5 or x < (x1 + x2) / 2:
            return "left"
        return "right"

    def knows(self, key):
        return (re.search(rf"@{re.escape(key)}\b", self.format) is not None
                or key in self.defaults)


def find_symbol(name, cache={}):
    if name in cache:
        return cache[name]
    if not os.environ.get("PDK_ROOT"):
        raise ListError("PDK_ROOT is not set")
    kit_dir = os.path.join(os.environ["PDK_ROOT"], KIT, "libs.tech",
                           "xschem")
    candidates = [(f"{library}/{name}.sym",
                   os.path.join(kit_dir, library, name + ".sym"))
                  for library in KIT_LIBRARIES]
    candidates.append((name + ".sym",
                       os.path.join(PROJECT_DIR, name + ".sym")))
    found = [(reference, path) for reference, path in candidates
             if os.path.isfile(path)]
    if not found:
        raise ListError(f"symbol {name} not found")
    if len(found) > 1:
        raise ListError(f"symbol {name} is ambiguous: "
                        + ", ".join(path for _, path in found))
    cache[name] = Symbol(name, *found[0])
    return cache[name]


# buses

def expand(token):
    """Expand an instance name or a net list such as X2,r1n[10:0]."""
    names = []
    for item in token.split(","):
        match = NAME_RE.fullmatch(item)
        if not match:
            raise ListError(f"bad name {item!r}")
        base, first, last = match.groups()
        if first is None:
            names.append(base)
        elif last is None:
            names.append(f"{base}[{first}]")
        else:
            step = 1 if int(last) >= int(first) else -1
            names += [f"{base}[{index}]"
                      for index in range(int(first), int(last) + step, step)]
    return names


# placement list

class Device:
    def __init__(self, name, symbol, pins, params, note):
        self.name = name
        self.symbol = symbol
        self.pins = pins
        self.params = params
        self.note = note


def parse_device(line):
    text, _, note = line.partition(";")
    words = text.split()
    if len(words) < 2:
        raise ListError("a device needs a name and a symbol")
    name, symbol_name = words[0], words[1]
    if "," in name:
        raise ListError(f"instance name {name} must be one name or a bus")
    copies = len(expand(name))
    symbol = find_symbol(symbol_name)

    pins, params = {}, {}
    for word in words[2:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value or key == "name":
            raise ListError(f"expected key=value, found {word!r}")
        target = pins if key in symbol.pins else params
        if key in target:
            raise ListError(f"{key} given twice")
        target[key] = value

    missing = [pin for pin in symbol.pins if pin not in pins]
    if missing:
        raise ListError(f"{symbol_name} pins not connected: "
                        + " ".join(missing))
    for pin, nets in pins.items():
        width = len(expand(nets))
        if width not in (1, copies):
            raise ListError(f"pin {pin} has {width} nets for {copies} "
                            "instances")

    if params.get("m", "1") != "1":
        raise ListError("m= other than 1 shares one mismatch draw, "
                        "so use a bus instance name instead")
    if symbol.type in ("nmos", "pmos"):
        given = [key for key in MOS_JUNCTION_PARAMS if key in params]
        if given:
            raise ListError("junction geometry is computed by the kit: "
                            + " ".join(given))
    for key, value in SYMBOL_DEFAULTS.get(symbol_name, {}).items():
        params.setdefault(key, value)

    return Device(name, symbol, pins, params, note.strip())


def read_list(path):
    cell = None
    ports = []
    columns = [[]]
    names = set()
    with open(path) as handle:
        lines = handle.read().splitlines()
    for number, line in enumerate(lines, 1):
        line = line.strip()
        try:
            if not line:
                continue
            if line.startswith("#"):
                if columns[-1]:
                    columns.append([])
                continue
            if line.startswith("."):
                directive, *args = line.split()
                if directive == ".cell" and len(args) == 1:
                    cell = args[0]
                elif directive == ".ports":
                    for arg in args:
                        ports.append(parse_port(arg, ports))
                else:
                    raise ListError(f"unknown directive {line!r}")
                continue
            device = parse_device(line)
            for name in expand(device.name):
                if name.lower() in names:
                    raise ListError(f"instance {name} given twice")
                names.add(name.lower())
            columns[-1].append(device)
        except ListError as error:
            raise ListError(f"{path}:{number}: {error}") from None
    if not cell:
        raise ListError(f"{path}: no .cell line")
    if not ports:
        raise ListError(f"{path}: no .ports line")
    return cell, ports, [column for column in columns if column]


def parse_port(arg, ports):
    port, _, direction = arg.rpartition(":")
    if direction not in PORT_SYMBOLS:
        raise ListError(f"port {arg} needs :in, :out or :inout")
    # xschem joins a bus port with commas on the .subckt line, which SPICE
    # reads as a single node.
    if not re.fullmatch(r"[A-Za-z_]\w*", port):
        raise ListError(f"port {port} must be a plain name")
    if port in (name for name, _ in ports):
        raise ListError(f"port {port} given twice")
    return port, direction


# schematic

def snap(value):
    return int(math.ceil(value / GRID) * GRID)


def text_width(text, size):
    return len(text) * 30 * size


def instance_props(device):
    symbol = device.symbol
    props = {key: value for key, value in symbol.defaults.items()
             if PLAIN_VALUE_RE.fullmatch(value)}
    props.update(device.params)
    extra = [key for key in device.params if not symbol.knows(key)]

    # Subcircuit calls must start with X. Only @spiceprefix is repeated for
    # every member of a bus instance, so the X goes in through it.
    prefixed = (symbol.format.startswith("@name")
                and device.name[0] not in "xX")
    if prefixed:
        props["spiceprefix"] = "X"

    # Parameters the symbol does not know reach the netlist only through
    # an instance format.
    if extra or prefixed:
        body, tail = symbol.format, ""
        if body.startswith("tcleval(") and body.endswith(")"):
            body, tail = body[:-1], ")"
        if prefixed:
            body = "@spiceprefix" + body
        props["format"] = (body + "".join(f" {key}=@{key}" for key in extra)
                           + tail)

    lines = [f"name={device.name}"]
    lines += [f"{key}={quote(value)}" for key, value in props.items()]
    return escape("\n".join(lines))


def device_extent(device):
    """Return the box around a device, its pin labels and its texts.

    The fifth value is the right edge of what lies level with the top of
    the symbol, where the note goes.
    """
    symbol = device.symbol
    x1, y1, x2, y2 = symbol.box
    band = (y1, y1 + 2 * NOTE_SIZE * 50)
    beside = x2
    for pin, point in symbol.pins.items():
        reach = text_width(device.pins[pin], LABEL_SIZE) + 10
        side = symbol.side(point)
        if side == "left":
            x1 = min(x1, point[0] - reach)
        elif side == "right":
            x2 = max(x2, point[0] + reach)
            if band[0] - 10 <= point[1] <= band[1] + 10:
                beside = max(beside, point[0] + reach)
        elif side == "top":
            y1 = min(y1, point[1] - reach)
        else:
            y2 = max(y2, point[1] + reach)

    values = dict(symbol.defaults)
    values.update(device.params, name=device.name)
    for text, x, y, rotation, flip, size in symbol.texts:
        shown = re.sub(r"@(\w+)",
                       lambda match: values.get(match.group(1), "@@@@@@"),
                       text)
        width = text_width(shown, size)
        height = 50 * size
        if rotation in (1, 3):
            y1 = min(y1, y - width)
            y2 = max(y2, y + width)
            continue
        rightward = (rotation == 0) != bool(flip)
        left, right = (x, x + width) if rightward else (x - width, x)
        top, bottom = (y, y + height) if rotation == 0 else (y - height, y)
        x1, x2 = min(x1, left), max(x2, right)
        y1, y2 = min(y1, top), max(y2, bottom)
        if top <= band[1] and bottom >= band[0]:
            beside = max(beside, right)
    return x1, y1, x2, y2, beside


def write_schematic(path, ports, columns, list_name):
    out = [XSCHEM_VERSION, "G {}", "K {}", "V {}", "S {}", "E {}"]
    taken = {name.lower() for column in columns for device in column
             for name in expand(device.name)}
    counters = {"l": 0, "p": 0}

    def label_name(prefix):
        while True:
            counters[prefix] += 1
            name = f"{prefix}{counters[prefix]}"
            if name not in taken:
                return name

    origin = (f"Placed by xschem/place.py from {list_name}. "
              "Edit the list and place it again.")
    out.append(f"T {{{escape(origin)}}} 0 -120 0 0 0.4 0.4 {{}}")

    # ports
    for index, (port, direction) in enumerate(ports):
        out.append(f"C {{{PORT_SYMBOLS[direction]}}} 0 {index * PORT_PITCH} "
                   f"0 0 {{name={label_name('p')} lab={port}}}")
    port_width = max(text_width(port, LABEL_SIZE) for port, _ in ports)
    x_column = snap(port_width + 40 + COLUMN_GAP)

    # devices
    for column in columns:
        y = 0
        column_width = 0
        for device in column:
            symbol = device.symbol
            x1, y1, x2, y2, beside = device_extent(device)
            x0 = snap(x_column - x1)
            y0 = snap(y - y1)
            out.append(f"C {{{symbol.reference}}} {x0} {y0} 0 0 "
                       f"{{{instance_props(device)}}}")
            for pin, point in symbol.pins.items():
                orientation = LABEL_ORIENTATION[symbol.side(point)]
                out.append(f"C {{devices/lab_pin.sym}} {x0 + point[0]:g} "
                           f"{y0 + point[1]:g} {orientation} "
                           f"{{name={label_name('l')} sig_type=std_logic "
                           f"lab={escape(device.pins[pin])}}}")
            right = x0 + x2
            if device.note:
                x_note = snap(x0 + beside + 20)
                out.append(f"T {{{escape(device.note)}}} {x_note} "
                           f"{snap(y0 + symbol.box[1])} 0 0 {NOTE_SIZE} "
                           f"{NOTE_SIZE} {{}}")
                right = max(right, x_note + text_width(device.note,
                                                       NOTE_SIZE))
            column_width = max(column_width, right - x_column)
            y = y0 + y2 + ROW_GAP
        x_column = snap(x_column + column_width + COLUMN_GAP)

    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")


# symbol

def write_symbol(path, ports):
    pitch = 20
    stub = 20
    size = 0.25
    left = [port for port, direction in ports if direction != "out"]
    right = [port for port, direction in ports if direction == "out"]
    rows = max(len(left), len(right))
    half_width = snap(max(text_width(port, size) for port, _ in ports) + 40)
    half_height = snap(rows * pitch / 2 + 10)
    top = -half_height + pitch

    positions = {}
    for sign, group in ((-1, left), (1, right)):
        for index, port in enumerate(group):
            positions[port] = (sign, top + index * pitch)

    out = [XSCHEM_VERSION, "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\n'
           'template="name=x1"\n}', "V {}", "S {}", "E {}",
           f"B 4 {-half_width} {-half_height} {half_width} {half_height} "
           "{fill=false}"]

    # Pins are written in the order of .ports, which sets @pinlist.
    for port, direction in ports:
        sign, y = positions[port]
        edge = sign * half_width
        end = sign * (half_width + stub)
        out.append(f"L 4 {edge} {y} {end} {y} {{}}")
        out.append(f"B 5 {end - 2.5} {y - 2.5} {end + 2.5} {y + 2.5} "
                   f"{{name={port} dir={direction}}}")
        flip = 0 if sign < 0 else 1
        out.append(f"T {{{port}}} {edge - sign * 5} {y - 6} 0 {flip} "
                   f"{size} {size} {{}}")

    out.append(f"T {{@symname}} {-half_width} {-half_height - 30} "
               "0 0 0.3 0.3 {}")
    out.append(f"T {{@name}} {-half_width} {half_height + 5} 0 0 0.2 0.2 {{}}")

    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: place.py LIST.txt OUT_DIR\n")
        return 2
    list_path, out_dir = argv[1:]
    try:
        cell, ports, columns = read_list(list_path)
    except (ListError, OSError) as error:
        sys.stderr.write(f"place.py: {error}\n")
        return 1

    list_name = os.path.relpath(list_path)
    if list_name.startswith(".."):
        list_name = list_path
    os.makedirs(out_dir, exist_ok=True)
    write_schematic(os.path.join(out_dir, cell + ".sch"), ports, columns,
                    list_name)
    write_symbol(os.path.join(out_dir, cell + ".sym"), ports)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
