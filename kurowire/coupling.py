import math
from pathlib import Path

import numpy as np

from . import layout, wires
from .layout import LAYER_WIDTH

EPSILON_0 = 8.8541878128e-12    # F/m
OXIDE = 3.9                     # silicon dioxide, taken for the whole stack between the wires and the substrate
PLAIN_VARIANT = "()"            # the variant of style ngspice() that the ring scripts extract with
TECH_TYPES = {"met2": ("allm2", "metal2"), "met4": ("allm4", "metal4")}   # Magic type and plane of each run layer


class CouplingError(RuntimeError):
    pass


# TECH FILE
def tech_path(kit):
    return kit.base / "libs.tech" / "magic" / f"{kit.name}.tech"


def _style_lines(path):
    """The lines of the first extract style that hold for its plain variant, each with its number and words."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path} is missing from the kit")
    section = inside = False
    applies = True
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if not section:
            section = words == ["extract"]
        elif words[0] == "end" or (words[0] == "style" and inside):
            return
        elif words[0] == "style":
            inside = True
        elif inside and words[0] == "variants":
            listed = "".join(words[1:]).split(",")
            applies = "*" in listed or PLAIN_VARIANT in listed
        elif inside and applies:
            yield number, line, words


def _numbers(path, keyword, kind, plane, count):
    """The count numbers after the type (and plane) of the first such line."""
    skip = 3 if plane else 2
    for number, line, words in _style_lines(path):
        if words[0] != keyword or len(words) < 2 or kind not in words[1].split(","):
            continue
        if plane and words[2:3] != [plane]:
            continue
        try:
            if len(words) != skip + count:
                raise ValueError
            return tuple(float(word) for word in words[skip:])
        except ValueError:
            raise CouplingError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
    raise CouplingError(f"{path}: no {keyword} {kind} line in the first extract style")


def tech_height(path, layer):
    """Bottom and thickness of a run layer over the substrate, in um."""
    kind, _ = TECH_TYPES[layer]
    return _numbers(path, "height", kind, None, 2)


def tech_sidewall(path, layer):
    """Magic's sidewall coupling of a run layer to itself: value in aF and offset in um."""
    kind, plane = TECH_TYPES[layer]
    return _numbers(path, "defaultsidewall", kind, plane, 2)


# LAWS
def sidewall_per_um(value, offset, spacing):
    """Magic's coupling per length of two facing edges spacing um apart, in aF/um."""
    return value / (spacing + offset)


def image_per_um(width, thickness, height, spacing, relative=OXIDE):
    """Mutual capacitance per length of two parallel wires over a ground plane, by the method of images, in aF/um.

    Each wire stands as a round conductor of radius (width + thickness) / 4, its centre height over the
    plane; spacing is centre to centre; lengths in um."""
    radius = (width + thickness) / 4
    scale = 2 * math.pi * relative * EPSILON_0
    own = math.log(2 * height / radius) / scale
    mutual = math.log(math.hypot(spacing, 2 * height) / spacing) / scale
    capacitance = np.linalg.inv([[own, mutual], [mutual, own]])
    return float(-capacitance[0, 1]) * 1e12    # F/m to aF/um


# ONE PAIR OF A BUILT RING
def pair_coupling(kit, ring, folder, first="s1", second="s2"):
    """Magic's coupling of two stage wires of a ring built in folder, and the same pair by the tech file's
    sidewall law and by the image method over the wires' facing runs, in F.

    Only runs within the extraction's halo are summed, because Magic looks no further; the image method
    takes the same runs so that the two laws are compared on one set."""
    path = tech_path(kit)
    bottom, thickness = tech_height(path, ring.layer)
    value, offset = tech_sidewall(path, ring.layer)
    context = layout.ring_geometry(kit, ring)
    width = LAYER_WIDTH[ring.layer]
    runs = [(spacing, facing) for spacing, facing, one, other in layout.facing_runs(context["nets"], width)
            if {one, other} == {first, second} and spacing <= context["halo"]]
    if not runs:
        raise CouplingError(f"{ring.name}: {first} and {second} face each other nowhere within the "
                            f"{context['halo']:g} um halo")

    _, coupling = wires.read_ext_caps(Path(folder) / wires.COUPLING / f"{ring.name}.ext")
    pair = tuple(sorted((f"{first}_0", f"{second}_0")))
    if pair not in coupling:
        raise CouplingError(f"{folder}: the coupling extraction has no capacitance between {pair[0]} and {pair[1]}")

    height = bottom + thickness / 2
    sidewall = sum(facing * sidewall_per_um(value, offset, spacing) for spacing, facing in runs)
    image = sum(facing * image_per_um(width, thickness, height, spacing + width) for spacing, facing in runs)
    return dict(magic=coupling[pair], sidewall=sidewall * 1e-18, image=image * 1e-18, runs=runs,
                halo_um=context["halo"])
