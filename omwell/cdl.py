"""Reader for hand-written CDL netlists in the style of an xschem export.

    .subckt omw_inv_1 A Y VDD VSS VPW VNW
    XM1 Y A VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=1
    .ends

Values are kept in SI units (metres); the converter owns the scaling to
micrometres. Every fault raises CdlError naming file, line and cause.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

# Model name -> (device kind, number of nets). All MOS models are D G S B.
MODELS = {
    "sg13_lv_nmos": ("nmos", 4),
    "sg13_lv_pmos": ("pmos", 4),
    "sg13_hv_nmos": ("nmos", 4),
    "sg13_hv_pmos": ("pmos", 4),
}
PARAMS = ("w", "l", "ng", "m")

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
           "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$")


class CdlError(Exception):
    def __init__(self, path, line: int, message: str):
        self.path, self.line, self.message = str(path), line, message
        super().__init__(f"{path}:{line}: {message}")

    def __reduce__(self):  # keeps the error whole across build worker processes
        return (type(self), (self.path, self.line, self.message))


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple[str, str, str, str]  # drain, gate, source, bulk
    w: float  # metres
    l: float  # metres
    ng: int
    m: int
    line: int

    @property
    def kind(self) -> str:
        return MODELS[self.model][0]

    @property
    def drain(self) -> str:
        return self.nets[0]

    @property
    def gate(self) -> str:
        return self.nets[1]

    @property
    def source(self) -> str:
        return self.nets[2]

    @property
    def bulk(self) -> str:
        return self.nets[3]


@dataclass
class Subckt:
    name: str
    ports: tuple[str, ...]
    path: str
    line: int
    devices: list[Device] = field(default_factory=list)
    pin_dirs: dict[str, str] = field(default_factory=dict)


def parse_value(token: str) -> float:
    """SPICE number with optional scale suffix: 0.74u, 740n, 7.4e-7, 1meg."""
    match = _NUMBER.match(token.lower())
    if not match:
        raise ValueError(f"not a number: {token!r}")
    return float(match.group(1)) * _SUFFIX.get(match.group(2) or "", 1.0)


def _logical_lines(text: str):
    """Yield (first line number, text) with '+' continuations joined."""
    pending, start = None, 0
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if pending is None:
                raise CdlError("", number, "continuation '+' with no line before it")
            pending += " " + line[1:].strip()
            continue
        if pending is not None:
            yield start, pending
        pending, start = line, number
    if pending is not None:
        yield start, pending


def parse(text: str, path="<string>") -> dict[str, Subckt]:
    subckts: dict[str, Subckt] = {}
    current: Subckt | None = None
    try:
        lines = list(_logical_lines(text))
    except CdlError as err:
        raise CdlError(path, err.line, err.message) from None
    for number, line in lines:
        if not line:
            continue
        if line.startswith("*"):
            _pin_comment(line, current)
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise CdlError(path, number, f".subckt inside .subckt {current.name} (missing .ends)")
            if len(words) < 2:
                raise CdlError(path, number, ".subckt without a name")
            if words[1] in subckts:
                raise CdlError(path, number, f"subckt {words[1]} defined twice")
            current = Subckt(words[1], tuple(words[2:]), str(path), number)
        elif keyword == ".ends":
            if current is None:
                raise CdlError(path, number, ".ends without .subckt")
            subckts[current.name] = current
            current = None
        elif keyword in (".end", ".global", ".param", ".include", ".lib"):
            continue
        elif keyword[0] in "xm":
            if current is None:
                raise CdlError(path, number, f"device {words[0]} outside .subckt")
            current.devices.append(_device(words, path, number))
        else:
            raise CdlError(path, number, f"unsupported line: {line!r}")
    if current is not None:
        raise CdlError(path, current.line, f"missing .ends for subckt {current.name}")
    return subckts


def _pin_comment(line: str, current: Subckt | None) -> None:
    # xschem writes "*.iopin A" / "*.ipin A" / "*.opin Y"; the kit writes "*.PININFO A:I".
    words = line[1:].split()
    if current is None or not words:
        return
    tag = words[0].lower()
    dirs = {".ipin": "input", ".opin": "output", ".iopin": "inout"}
    if tag in dirs:
        for pin in words[1:]:
            current.pin_dirs[pin] = dirs[tag]
    elif tag == ".pininfo":
        for item in words[1:]:
            pin, _, d = item.partition(":")
            current.pin_dirs[pin] = {"I": "input", "O": "output", "B": "inout"}.get(d.upper(), "inout")


def _device(words: list[str], path, number: int) -> Device:
    name = words[0]
    positional = [w for w in words[1:] if "=" not in w]
    assigns = [w for w in words[1:] if "=" in w]
    model_at = next((i for i, w in enumerate(positional) if w.lower() in MODELS), None)
    if model_at is None:
        model = positional[-1] if positional else "?"
        raise CdlError(path, number, f"{name}: unknown device model {model!r} "
                       f"(known: {', '.join(sorted(MODELS))})")
    model = positional[model_at].lower()
    nets = positional[:model_at]
    need = MODELS[model][1]
    if len(nets) != need or model_at != len(positional) - 1:
        raise CdlError(path, number, f"{name}: model {model} takes {need} nets (D G S B), "
                       f"found {len(positional) - 1}")
    params: dict[str, float] = {}
    for item in assigns:
        key, _, value = item.partition("=")
        key = key.lower()
        if not value:
            raise CdlError(path, number, f"{name}: parameter {key!r} has no value")
        if key not in PARAMS:
            raise CdlError(path, number, f"{name}: unknown parameter {key!r} (known: {', '.join(PARAMS)})")
        try:
            params[key] = parse_value(value)
        except ValueError:
            raise CdlError(path, number, f"{name}: parameter {key}={value!r} is not a number") from None
    for key in ("w", "l"):
        if key not in params:
            raise CdlError(path, number, f"{name}: missing parameter {key}")
        if params[key] <= 0:
            raise CdlError(path, number, f"{name}: parameter {key} must be positive")
    for key in ("ng", "m"):
        value = params.get(key, 1.0)
        if value != int(value) or value < 1:
            raise CdlError(path, number, f"{name}: parameter {key} must be a positive integer")
        params[key] = int(value)
    return Device(name, model, tuple(nets), params["w"], params["l"],
                  int(params["ng"]), int(params["m"]), number)


def read(path) -> dict[str, Subckt]:
    path = Path(path)
    return parse(path.read_text(), path)


def write_lvs_netlist(subckt: Subckt) -> str:
    """The same circuit as kit-style M lines, which the kit's LVS reader expects."""
    out = [f".SUBCKT {subckt.name} {' '.join(subckt.ports)}"]
    for dev in subckt.devices:
        name = dev.name[1:] if dev.name[:2].upper() == "XM" else dev.name
        name = name if name[0] in "mM" else "M" + name
        out.append(f"{name} {' '.join(dev.nets)} {dev.model} "
                   f"w={dev.w * 1e6:.4g}u l={dev.l * 1e6:.4g}u ng={dev.ng} m={dev.m}")
    out.append(".ENDS")
    return "\n".join(out) + "\n"
