import os
import tomllib
from pathlib import Path
from typing import NamedTuple

KIT = "sky130"
PDK = "sky130A"
DEVICES = ("nfet_01v8", "pfet_01v8")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LIMITS = "signoff/or_neuron.limits.toml"


class KitError(Exception):
    pass


class Corner(NamedTuple):
    name: str
    process: str
    temp: float
    vdd: float


def polarity(device):
    """-1 for a PMOS device, which the decks drive with negative gate and drain, and 1 for an NMOS one."""
    if device not in DEVICES:
        raise KitError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    return -1 if device.startswith("p") else 1


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def model_library():
    """The kit's combined ngspice library, which loads several times faster than the ngspice folder's."""
    path = pdk_root() / PDK / "libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"no {PDK} model library at {path} (is PDK_ROOT right?)")
    return path


def read_toml(path, what, error=KitError):
    """A TOML file as a dict, or error with a one-line reason naming the file and what it is."""
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise error(f"{path}: {what} does not exist") from None
    except IsADirectoryError:
        raise error(f"{path}: {what} is a directory") from None
    except OSError as failure:
        raise error(f"{path}: cannot read {what}, {failure.strerror}") from None
    except UnicodeDecodeError:
        raise error(f"{path}: {what} is not valid TOML, not UTF-8 text") from None
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path}: {what} is not valid TOML, {failure}") from None


def read_limits(path):
    return read_toml(path, "limits file")


def check_kit(kit, where):
    if kit != KIT:
        raise KitError(f"{where}: kit {kit!r} is not supported, as swathsizer characterises {KIT} only")


def read_corners(path=LIMITS):
    """Corners of a limits file in file order, after checking its kit."""
    limits = read_limits(path)
    check_kit(limits.get("kit"), path)
    corners = []
    for index, table in enumerate(limits.get("corner", []), start=1):
        try:
            corner = Corner(str(table["name"]), table["process"], float(table["temp"]), float(table["vdd"]))
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"{path}: corner {index} lacks a name, process, temp or vdd ({error})") from None
        if corner.process not in PROCESSES:
            raise KitError(f"{path}: corner {corner.name} has process {corner.process!r}, not one of {', '.join(PROCESSES)}")
        corners.append(corner)
    if not corners:
        raise KitError(f"{path}: no [[corner]] tables")
    return corners


def pick_corners(corners, names, path=LIMITS):
    """The corners named, in the order given; every name must be in the limits file."""
    if not names:
        return list(corners)
    known = {corner.name: corner for corner in corners}
    for name in names:
        if name not in known:
            raise KitError(f"corner {name} is not in {path} (corners are {', '.join(known)})")
    return [known[name] for name in dict.fromkeys(names)]


def write_files(texts, out, error=KitError):
    """Writes each text into the folder under its file name, every one or none, and returns the paths."""
    out = Path(out)
    if out.exists() and not out.is_dir():
        raise error(f"output {out} is not a directory")
    try:
        out.mkdir(parents=True, exist_ok=True)
    except OSError as failure:
        raise error(f"cannot make output directory {out}, {failure.strerror}") from None
    # Temporary files first so that a failed write leaves no file behind
    staged = []
    try:
        for name, text in texts.items():
            temporary = out / f".{name}.partial"
            staged.append((temporary, out / name))
            temporary.write_text(text)
    except OSError as failure:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
        raise error(f"cannot write into {out}, {failure.strerror}") from None
    for temporary, path in staged:
        os.replace(temporary, path)
    return [path for _, path in staged]
