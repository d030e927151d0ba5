# Cell LEF reader for the block flow

import re
from dataclasses import dataclass, field
from pathlib import Path

# Database units per um, as OpenROAD keeps the kit's technology
DBU = 1000

TOKEN = re.compile(r"#[^\n]*|\S+")


class LefError(ValueError):
    """A LEF file lacks or garbles what the flow reads."""


@dataclass
class Macro:
    """A cell's size, pin shapes and obstructions, in DBU from its origin.

    `pins` maps a pin to (layer, x0, y0, x1, y1) tuples; `obstructions`
    holds the same tuples for OBS.
    """
    name: str
    width: int = 0
    height: int = 0
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)

    def shapes(self, layer):
        """Every pin and obstruction rectangle on a layer, with its pin name or None."""
        found = [(pin, rect[1:]) for pin, rects in self.pins.items() for rect in rects
                 if rect[0] == layer]
        found += [(None, rect[1:]) for rect in self.obstructions if rect[0] == layer]
        return found


def dbu(text, where):
    try:
        return int(round(float(text) * DBU))
    except ValueError:
        raise LefError(f"{where}: {text!r} is not a number") from None


def read_macros(path):
    """Every MACRO of a LEF file, by name."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"no LEF file {path}")
    words = [word for word in TOKEN.findall(path.read_text()) if not word.startswith("#")]
    macros = {}
    macro = pin = None
    layer = None
    in_obs = False
    position = 0
    while position < len(words):
        word = words[position]
        where = f"{path.name}: {macro.name if macro else 'library'}"
        if word == "MACRO":
            if macro is not None:
                raise LefError(f"{where}: MACRO {words[position + 1]} starts before its END")
            if position + 1 >= len(words):
                raise LefError(f"{path.name}: MACRO without a name at the end of the file")
            macro = Macro(words[position + 1])
            if macro.name in macros:
                raise LefError(f"{path.name}: MACRO {macro.name} is defined twice")
            macros[macro.name] = macro
            position += 2
            continue
        if macro is None:
            position += 1
            continue
        if word == "SIZE":
            if position + 3 >= len(words):
                raise LefError(f"{where}: the file ends inside SIZE")
            macro.width = dbu(words[position + 1], where)
            if words[position + 2] != "BY":
                raise LefError(f"{where}: SIZE without BY")
            macro.height = dbu(words[position + 3], where)
            position += 4
        elif word == "PIN":
            pin = words[position + 1]
            macro.pins.setdefault(pin, [])
            layer = None
            position += 2
        elif word == "OBS":
            in_obs, layer = True, None
            position += 1
        elif word == "LAYER":
            layer = words[position + 1]
            position += 2
        elif word == "RECT":
            if position + 5 >= len(words):
                raise LefError(f"{where}: the file ends inside a RECT")
            values = [dbu(value, where) for value in words[position + 1:position + 5]]
            if words[position + 5] != ";":
                raise LefError(f"{where}: RECT without four numbers and a semicolon")
            if layer is None:
                raise LefError(f"{where}: RECT before any LAYER")
            rect = (layer, min(values[0], values[2]), min(values[1], values[3]),
                    max(values[0], values[2]), max(values[1], values[3]))
            if in_obs:
                macro.obstructions.append(rect)
            elif pin is not None:
                macro.pins[pin].append(rect)
            position += 6
        elif word == "END":
            name = words[position + 1] if position + 1 < len(words) else ""
            if pin is not None and name == pin:
                pin = None
                position += 2
            elif macro is not None and name == macro.name:
                if not macro.width or not macro.height:
                    raise LefError(f"{where}: no SIZE")
                macro, pin, in_obs = None, None, False
                position += 2
            elif in_obs and name not in (pin,):
                in_obs = False
                position += 1
            else:
                position += 1
        else:
            position += 1
    if macro is not None:
        raise LefError(f"{path.name}: MACRO {macro.name} has no END")
    return macros


def read_library(paths):
    """Every MACRO of several LEF files; a name defined twice fails."""
    found = {}
    for path in paths:
        for name, macro in read_macros(path).items():
            if name in found:
                raise LefError(f"{Path(path).name}: MACRO {name} is defined twice")
            found[name] = macro
    return found


def read_vias(path, names):
    """Layer rectangles of named VIA definitions of a technology LEF, in DBU about the via's centre."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"no technology LEF {path}")
    words = [word for word in TOKEN.findall(path.read_text()) if not word.startswith("#")]
    found = {}
    position = 0
    while position < len(words):
        if words[position] == "VIA" and words[position + 1] in names:
            name = words[position + 1]
            rects, layer = [], None
            position += 2
            while not (words[position] == "END" and words[position + 1] == name):
                if words[position] == "LAYER":
                    layer = words[position + 1]
                    position += 2
                elif words[position] == "RECT":
                    values = [dbu(value, f"{path.name}: VIA {name}")
                              for value in words[position + 1:position + 5]]
                    rects.append((layer, min(values[0], values[2]), min(values[1], values[3]),
                                  max(values[0], values[2]), max(values[1], values[3])))
                    position += 6
                else:
                    position += 1
            found[name] = rects
        position += 1
    missing = [name for name in names if name not in found]
    if missing:
        raise LefError(f"{path.name}: no VIA {', '.join(missing)}")
    return found
