"""Layer data read from the kit's Magic technology file."""

import os
from pathlib import Path

KIT = "sky130A"
EXTRACT_STYLE = "ngspice"
EXTRACT_VARIANT = ""


class TechError(ValueError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set, so the Magic technology file cannot be found")
    path = Path(root) / KIT
    if not path.is_dir():
        raise TechError(f"no {KIT} kit under PDK_ROOT ({path} is missing)")
    return path


def magicrc_path():
    return _existing(kit_root() / "libs.tech" / "magic" / f"{KIT}.magicrc")


def tech_path():
    return _existing(kit_root() / "libs.tech" / "magic" / f"{KIT}.tech")


def _existing(path):
    if not path.is_file():
        raise TechError(f"{path} is missing")
    return path


def sheet_resistance_ohm(layer, path=None, style=EXTRACT_STYLE, variant=EXTRACT_VARIANT):
    """Sheet resistance (ohm per square) from the extract style's resist line."""
    tech = _Tech(path)
    values = [line for line in tech.style_lines(style, variant) if line[0] == "resist"]
    milliohm = tech.single_value(values, layer, "resist", style, variant)
    return float(milliohm[0]) / 1000.0


def layer_height_um(layer, path=None, style=EXTRACT_STYLE, variant=EXTRACT_VARIANT):
    """Height of the layer's bottom above the substrate and its thickness (um)."""
    tech = _Tech(path)
    lines = tech.micron_lines(style, variant)
    values = [line for line in lines if line[0] == "height"]
    height, thickness = tech.single_value(values, layer, "height", style, variant)
    return _float(height, tech, "height"), _float(thickness, tech, "height")


def area_cap_af_per_um2(layer, path=None, style=EXTRACT_STYLE, variant=EXTRACT_VARIANT):
    """Area capacitance of the layer to the substrate (aF/um^2), from its defaultareacap line."""
    tech = _Tech(path)
    lines = tech.micron_lines(style, variant)
    values = [line for line in lines if line[0] == "defaultareacap"]
    fields = tech.single_value(values, layer, "defaultareacap", style, variant)

    # The longer form names a shielding layer in between, which a plain metal never has.
    if len(fields) != 2:
        raise TechError(f"defaultareacap line for {layer} in {tech.path} is not of the form "
                        f"'types plane value': {' '.join(fields)}")
    return _float(fields[1], tech, "defaultareacap")


def _float(text, tech, keyword):
    try:
        return float(text)
    except ValueError:
        raise TechError(f"{keyword} value {text!r} in {tech.path} is not a number") from None


class _Tech:
    def __init__(self, path):
        self.path = Path(path) if path is not None else tech_path()
        try:
            text = self.path.read_text()
        except OSError as error:
            raise TechError(f"cannot read technology file {self.path}: {error}") from None
        self.sections = _sections(text)
        for name in ("types", "aliases", "extract"):
            if name not in self.sections:
                raise TechError(f"technology file {self.path} has no {name} section")

        # type names to their primary name
        self.types = {}
        for words in self.sections["types"]:
            if len(words) != 2:
                raise TechError(f"unreadable types line in {self.path}: {' '.join(words)}")
            names = words[1].split(",")
            for name in names:
                self.types[name] = names[0]

        self.aliases = {}
        for words in self.sections["aliases"]:
            if len(words) != 2:
                raise TechError(f"unreadable aliases line in {self.path}: {' '.join(words)}")
            self.aliases[words[0]] = words[1].split(",")

    def primary(self, layer):
        if layer not in self.types:
            raise TechError(f"layer {layer} is not a type in {self.path}")
        return self.types[layer]

    def expand(self, pattern, seen=()):
        """Primary type names that a resist or height type list covers."""
        pattern = pattern.split("/")[0].strip("()")
        found = set()
        for name in pattern.split(","):
            # A leading star adds the contacts that carry the type, which never
            # matters for a plain metal, so only the type itself is kept.
            name = name.lstrip("*")
            if name in self.aliases and name not in seen:
                for item in self.aliases[name]:
                    found |= self.expand(item, seen + (name,))
            elif name in self.types:
                found.add(self.types[name])
        return found

    def style_lines(self, style, variant):
        """Lines of one extract style that apply to one variant."""
        lines = []
        inside = False
        active = True
        for words in self.sections["extract"]:
            if words[0] == "style":
                inside = words[1] == style
                variants = _variants(words[3]) if len(words) > 3 and words[2] == "variants" else None
                if inside and variants is not None and variant not in variants:
                    raise TechError(f"extract style {style} in {self.path} has no variant ({variant})")
                active = True
            elif words[0] == "variants":
                active = words[1] == "*" or variant in _variants(words[1])
            elif inside and active:
                lines.append(words)
        if not lines:
            raise TechError(f"no extract style {style} in {self.path}")
        return lines

    def micron_lines(self, style, variant):
        """Lines of one extract style, which must give lengths in microns."""
        lines = self.style_lines(style, variant)
        units = [line[1:] for line in lines if line[0] == "units"]
        if units != [["microns"]]:
            raise TechError(f"extract style {style}({variant}) in {self.path} does not declare units microns")
        return lines

    def single_value(self, lines, layer, keyword, style, variant):
        primary = self.primary(layer)
        matches = [line[2:] for line in lines if len(line) > 2 and primary in self.expand(line[1])]
        if len(matches) != 1:
            raise TechError(f"expected one {keyword} line for {layer} in extract style "
                            f"{style}({variant}) of {self.path}, found {len(matches)}")
        return matches[0]


def _sections(text):
    sections = {}
    current = None
    for raw in text.splitlines():
        line = raw.split("#", 1)[0]
        words = line.split()
        if not words:
            continue
        if current is None:
            current = sections.setdefault(words[0], [])
        elif words == ["end"] and not line[0].isspace():
            current = None
        else:
            current.append(words)
    return sections


def _variants(text):
    return {name.strip("()") for name in text.split(",")}
