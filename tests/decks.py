import os
import re
import subprocess

NUMBER = re.compile(r"[-+]?[0-9.]+([eE][-+]?[0-9]+)?")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def library(corner="tt", temp=27):
    return f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice {corner}\n.temp {temp}\n"


def printed(folder, deck):
    """Runs a deck with ngspice in a folder of its own and returns what it printed as name = text."""
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    output = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
        env={**os.environ, "OMP_NUM_THREADS": "1"},
    ).stdout
    return {name: text.strip() for name, text in re.findall(r"^([a-z0-9_]+) = (.*)$", output, re.M)}


def run(folder, deck, names):
    """Runs a deck with ngspice in a folder of its own and returns the figures it printed as name = number."""
    texts = printed(folder, deck)
    figures = {}
    for name in names:
        if name not in texts:
            raise RuntimeError(f"{folder.name} printed no figure {name}")
        if not NUMBER.fullmatch(texts[name]):
            raise RuntimeError(f"{folder.name} printed {name} without a number")
        figures[name] = float(texts[name])
    return figures
